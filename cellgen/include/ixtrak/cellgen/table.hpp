#pragma once

#include <cstddef>
#include <map>
#include <string>
#include <vector>

#include "ixtrak/geom/layer_map.hpp"
#include "ixtrak/geom/rules.hpp"
#include "ixtrak/geom/units.hpp"

namespace ixtrak::cellgen {

using geom::Coord;

struct Template {
    Coord site_width;
    Coord height;
    Coord track_offset;
    Coord track_pitch;
    Coord column_offset;
    Coord rail_half_width;
    Coord well_edge;
    Coord well_overhang;
    Coord ndiff_bottom;
    Coord ndiff_top;
    Coord pdiff_bottom;
    Coord pdiff_top;
    Coord poly_contact_bottom;
    Coord gate_length;
    Coord tap_length;
    Coord gate_contact_reach;
    int input_track_low;
    int input_track_high;
    int output_track_low;
    int output_track_high;

    Coord track_y(int track) const { return track_offset + track * track_pitch; }
    Coord column_x(int column) const { return column_offset + column * site_width; }
    int track_count() const { return static_cast<int>(height / track_pitch); }
};

struct CellEntry {
    std::string name;
    std::string kind;
    std::size_t line;
    int sites = 0;  // a filler's or decap's width; the other cells take theirs from what they draw
    int rows = 1;   // 2: a logic cell over two rows on the double site
};

struct Table {
    std::string path;
    std::string library;
    std::string site;
    std::string double_site;  // empty where the library has no double-height cell
    std::string schematic;
    std::string power;
    std::string ground;
    std::string nwell_body;
    std::string pwell_body;
    Template shape;
    std::string layer_properties;
    std::map<std::string, geom::KitFile> kit_files;
    std::map<std::string, geom::RuleSource> rule_sources;
    std::map<std::string, std::string> layers;
    std::map<std::string, std::size_t> layer_lines;
    std::vector<CellEntry> cells;

    const std::string& layer(const std::string& role) const;
    const CellEntry& cell(const std::string& name) const;
    std::string schematic_path(const std::string& cell) const;
};

Table read_table(const std::string& path);

// TEXT with each $NAME replaced by that environment variable; an unset one fails at PATH:LINE
std::string expand(const std::string& path, std::size_t line, const std::string& text);

// every layer role of the table must name a layer of the kit's map
void check_layers(const Table& table, const geom::LayerMap& map);

// the design rules of the table's [rules], read from the kit files of [kit]
geom::RuleSet load_rules(const Table& table);

}  // namespace ixtrak::cellgen
