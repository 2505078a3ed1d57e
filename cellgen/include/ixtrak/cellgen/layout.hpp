#pragma once

#include <string>
#include <vector>

#include "ixtrak/cellgen/cdl.hpp"
#include "ixtrak/cellgen/table.hpp"
#include "ixtrak/geom/rules.hpp"
#include "ixtrak/geom/shapes.hpp"

namespace ixtrak::cellgen {

struct Pin {
    std::string name;
    std::string direction;
    std::string use;
    std::string lef_layer;
    std::vector<geom::Rect> rects;
    Coord gate_area = 0;  // nm2 of gate that the pin drives
    Coord diff_area = 0;  // nm2 of drain diffusion on the pin
    std::vector<geom::Rect> extensions = {};  // in the port but off the tracks: widened buses, a wide input's gate strip
};

struct Assignment {
    std::string output;
    std::string expression;
};

struct CellView {
    geom::Cell layout;
    Coord width;
    std::string lef_class;
    std::vector<Pin> pins;
    std::vector<geom::Rect> li_obstructions;
    std::vector<Assignment> logic;
    std::string site;
    int rows = 1;  // rows of the template that the cell spans
};

// ROWS 2 draws a logic cell over two rows of the template on the table's double site
CellView draw_cell(const Table& table, const geom::RuleSet& rules, const Subckt& schematic, const std::string& kind,
                   int rows);

}  // namespace ixtrak::cellgen
