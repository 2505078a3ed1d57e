#pragma once

#include <optional>
#include <vector>

#include "ixtrak/geom/rules.hpp"
#include "ixtrak/geom/shapes.hpp"

namespace ixtrak::geom {

struct Span {
    Coord low;
    Coord high;
};

// One transistor folded into fingers on a column grid. Contact columns stand at
// first_column + i * pitch for i = 0 to fingers, and each gate lies half-way between
// two columns. The diffusion grows from outer_edge towards the gate strip, which lies
// on the far side of the diffusion from outer_edge. An end column moves inward only as
// far as the diffusion needs to keep half the diffusion spacing from the stage's edge.
struct FoldedMosfet {
    int fingers;
    Coord width;   // W over all fingers
    Coord length;  // L
    Coord first_column;
    Coord pitch;
    Coord outer_edge;        // y of the diffusion edge away from the strip
    Coord poly_end;          // y where the gates end beyond outer_edge
    Span gate_contact;       // y of the poly contacts in the strip
    std::vector<int> contacted_columns;  // columns where the strip is contacted
    std::vector<Span> contact_limits;    // per column: y range open to S/D contacts (empty: all)
    std::optional<Span> edges;           // x of the stage's ends (unset: half a pitch outside the end columns)
    std::optional<Coord> contact_reach = std::nullopt;  // most poly from a gate contact to a gate's near edge (unset: unchecked)
};

struct FoldedMosfetShapes {
    Rect diffusion;
    std::vector<Rect> gates;
    std::vector<Coord> columns;                 // contact column centres after the end shift
    std::vector<std::vector<Rect>> contacts;    // S/D contacts per column, bottom to top
    Rect strip;                                 // horizontal poly joining every gate
    std::vector<Rect> gate_contacts;
};

// throws Error naming the rule that the device would break
FoldedMosfetShapes fold(const FoldedMosfet& device, const RuleSet& rules);

}  // namespace ixtrak::geom
