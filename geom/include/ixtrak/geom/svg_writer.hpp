#pragma once

#include <cstddef>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "ixtrak/geom/shapes.hpp"

namespace ixtrak::geom {

struct LayerStyle {
    std::string fill_color;      // #rrggbb
    std::string frame_color;     // #rrggbb
    std::string dither_pattern;  // as written, C7 or I1
    std::size_t line;            // of the <name> in the file
};

// drawing styles of a KLayout .lyp file, read line by line like LayerMap
class LayerStyles {
public:
    static LayerStyles load(const std::string& lyp_path);

    // throws Error naming the layer when the file does not hold it
    const LayerStyle& at(const std::string& name) const;
    bool contains(const std::string& name) const;

    // rows of '*' and '.', top row first. C<n> is the custom pattern of order n + 1, and
    // of the built-in ones only I0 (solid) and I1 (hollow) are known; any other pattern
    // throws Error naming the layer.
    std::vector<std::string> stipple(const std::string& name) const;

    // layer names in the order of their blocks, drawn bottom first
    const std::vector<std::string>& order() const;
    const std::string& source() const;

private:
    LayerStyles(std::string source, std::map<std::string, LayerStyle> styles,
                std::vector<std::string> order, std::map<int, std::vector<std::string>> patterns);

    std::string source_;
    std::map<std::string, LayerStyle> styles_;
    std::vector<std::string> order_;
    std::map<int, std::vector<std::string>> patterns_;
};

struct SvgOptions {
    double pixels_per_um = 100;
    Coord margin = 250;        // nm around the bounding box of every shape and label
    double label_px = 14;
    double halo_px = 3;
    double stipple_px = 1;     // side of one dither bit
    std::string background = "#000000";  // the kit's colours are chosen for a dark canvas
    std::set<std::string> outline_only;
};

// SVG picture of CELL with y = 0 at the bottom. Layers go in the order of STYLES, each
// filled with its dither pattern and framed, and labels go on top as text at their points;
// a label that would cover an earlier one is moved outwards by whole lines. Throws Error
// naming a layer of the cell that STYLES does not hold or cannot fill.
std::string svg_text(const Cell& cell, const LayerStyles& styles, const SvgOptions& options = {});

}  // namespace ixtrak::geom
