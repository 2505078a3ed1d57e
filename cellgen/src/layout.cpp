#include "ixtrak/cellgen/layout.hpp"

#include <algorithm>
#include <optional>
#include <utility>

#include "ixtrak/geom/error.hpp"
#include "ixtrak/geom/mosfet.hpp"

namespace ixtrak::cellgen {

namespace {

using geom::Error;
using geom::Label;
using geom::Rect;
using geom::RuleSet;
using geom::Span;

const std::string nfet_model = "sky130_fd_pr__nfet_01v8";
const std::string pfet_model = "sky130_fd_pr__pfet_01v8";

class Drawing {
public:
    Drawing(const Table& table, const std::string& name, Coord width)
        : table_(table), view_{geom::Cell(name), width, "CORE", {}, {}, {}, table.site, 1}
    {
    }

    void rect(const std::string& role, Coord x0, Coord y0, Coord x1, Coord y1)
    {
        view_.layout.add(table_.layer(role), Rect::make(x0, y0, x1, y1));
    }

    void label(const std::string& role, const std::string& text, Coord x, Coord y)
    {
        view_.layout.add(table_.layer(role), Label{text, x, y});
    }

    // every pin rectangle carries its own label, at its centre snapped down to the grid
    void li_pin(const std::string& name, const Rect& pin)
    {
        const auto middle = [](Coord low, Coord high) {
            const Coord centre = (low + high) / 2;
            return centre - ((centre % geom::grid_nm) + geom::grid_nm) % geom::grid_nm;
        };
        rect("li", pin.x0, pin.y0, pin.x1, pin.y1);
        rect("li_pin", pin.x0, pin.y0, pin.x1, pin.y1);
        label("li_label", name, middle(pin.x0, pin.x1), middle(pin.y0, pin.y1));
    }

    // diffusion, gates and s/d contacts of a folded device
    void device(const geom::FoldedMosfetShapes& shapes)
    {
        const Rect& diffusion = shapes.diffusion;
        rect("diff", diffusion.x0, diffusion.y0, diffusion.x1, diffusion.y1);
        for (const Rect& gate : shapes.gates)
            rect("poly", gate.x0, gate.y0, gate.x1, gate.y1);
        for (const auto& column : shapes.contacts)
            for (const Rect& licon : column)
                rect("licon", licon.x0, licon.y0, licon.x1, licon.y1);
    }

    void gate_strip(const geom::FoldedMosfetShapes& shapes)
    {
        rect("poly", shapes.strip.x0, shapes.strip.y0, shapes.strip.x1, shapes.strip.y1);
        for (const Rect& licon : shapes.gate_contacts)
            rect("licon", licon.x0, licon.y0, licon.x1, licon.y1);
    }

    // li1 from a source column's contacts to an mcon under its rail
    void strap(Coord x, Coord from, Coord rail_edge, Coord track, Coord half, Coord mcon_half)
    {
        li_obstruction(x - half, std::min(from, rail_edge), x + half, std::max(from, rail_edge));
        rect("mcon", x - mcon_half, track - mcon_half, x + mcon_half, track + mcon_half);
    }

    void li_obstruction(Coord x0, Coord y0, Coord x1, Coord y1)
    {
        rect("li", x0, y0, x1, y1);
        view_.li_obstructions.push_back(Rect::make(x0, y0, x1, y1));
    }

    CellView& view() { return view_; }

private:
    const Table& table_;
    CellView view_;
};

// boundary, rails and well, shared by every cell
void draw_frame(Drawing& drawing, const Table& table)
{
    const auto& t = table.shape;
    const Coord width = drawing.view().width;

    drawing.rect("boundary", 0, 0, width, t.height);
    drawing.rect("standard_cell", 0, 0, width, t.height);

    // rails
    for (const Coord y : {Coord{0}, t.height}) {
        drawing.rect("met1", 0, y - t.rail_half_width, width, y + t.rail_half_width);
        drawing.rect("met1_pin", 0, y - t.rail_half_width, width, y + t.rail_half_width);
    }
    drawing.label("met1_label", table.ground, width / 2, 0);
    drawing.label("met1_label", table.power, width / 2, t.height);
    auto& pins = drawing.view().pins;
    pins.push_back({table.ground, "INOUT", "GROUND", "met1",
                    {Rect::make(0, -t.rail_half_width, width, t.rail_half_width)}});
    pins.push_back({table.power, "INOUT", "POWER", "met1",
                    {Rect::make(0, t.height - t.rail_half_width, width, t.height + t.rail_half_width)}});

    drawing.rect("nwell", -t.well_overhang, t.well_edge, width + t.well_overhang, t.height + t.well_overhang);
}

// half the implant spacing, so that implants of cells sharing a rail merge
Coord implant_overhang(const RuleSet& rules)
{
    return rules.at("nsdm.1") / 2;
}

// implants of a logic cell or filler, full width and past the top and bottom edges
void draw_implants(Drawing& drawing, const Table& table, const RuleSet& rules)
{
    const auto& t = table.shape;
    const Coord width = drawing.view().width;
    drawing.rect("nsdm", 0, -implant_overhang(rules), width, t.well_edge);
    drawing.rect("psdm", 0, t.well_edge, width, t.height + implant_overhang(rules));
}

// body ports of cells without ties, labelled on the substrate and the well
void draw_bodies(Drawing& drawing, const Table& table, const RuleSet& rules)
{
    const auto& t = table.shape;
    const Coord x = t.column_x(0);
    const Coord size = rules.at("mcon.1");
    const Coord half = size / 2;
    const Coord width = drawing.view().width;

    drawing.rect("pwell_pin", x - half, 0, x + half, size);
    drawing.label("pwell_label", table.pwell_body, x, half);
    drawing.rect("nwell_pin", x - half, t.height - size, x + half, t.height);
    drawing.label("nwell_label", table.nwell_body, x, t.height - half);

    auto& pins = drawing.view().pins;
    pins.push_back({table.pwell_body, "INOUT", "GROUND", "pwell", {Rect::make(x - half, 0, x + half, size)}});
    pins.push_back({table.nwell_body, "INOUT", "POWER", "nwell",
                    {Rect::make(-t.well_overhang, t.well_edge, width + t.well_overhang, t.height + t.well_overhang)}});
}

// rule values that the device cells draw with
struct Measures {
    Coord half;           // half a contact, and half a pin
    Coord li_end;         // li1 past a contact
    Coord li_space;
    Coord li_margin;      // li1 to the cell edge
    Coord poly_margin;    // gate end to the cell edge
    Coord npc_margin;     // npc to the cell edge
    Coord npc_enclosure;
    Coord mcon_half;
    Span gate_contact;    // y of the poly contacts
};

Measures measures(const Template& t, const RuleSet& rules)
{
    const Coord contact = rules.at("licon.1");
    return {contact / 2,
            rules.at("li.5"),
            rules.at("li.3"),
            rules.at("li.3") / 2,
            rules.at("poly.2") / 2,
            rules.at("npc.2") / 2,
            rules.at("licon.15"),
            rules.at("mcon.1") / 2,
            {t.poly_contact_bottom, t.poly_contact_bottom + contact}};
}

// frame, implants and body labels of a logic, tie or fill cell
Drawing start_cell(const Table& table, const RuleSet& rules, const std::string& name, Coord width)
{
    Drawing drawing(table, name, width);
    draw_frame(drawing, table);
    draw_implants(drawing, table, rules);
    draw_bodies(drawing, table, rules);
    return drawing;
}

// li1 along a vertical track, from one horizontal track to another
Rect on_column(const Template& t, Coord half, int column, int low_track, int high_track)
{
    const Coord x = t.column_x(column);
    return Rect::make(x - half, t.track_y(low_track) - half, x + half, t.track_y(high_track) + half);
}

// li1 along a horizontal track, from one vertical track to another
Rect on_track(const Template& t, Coord half, int track, int low_column, int high_column)
{
    const Coord y = t.track_y(track);
    return Rect::make(t.column_x(low_column) - half, y - half, t.column_x(high_column) + half, y + half);
}

// drain diffusion of one contact column, from gate to gate or to the diffusion's end
Coord drain_area(const geom::FoldedMosfetShapes& device, int column)
{
    const auto& gates = device.gates;
    const Coord left = column > 0 ? gates[column - 1].x1 : device.diffusion.x0;
    const Coord right = column < static_cast<int>(gates.size()) ? gates[column].x0 : device.diffusion.x1;
    return (right - left) * device.diffusion.height();
}

// the device's schematic line goes on any refusal
geom::FoldedMosfetShapes fold_device(const Subckt& schematic, const Device& device, const geom::FoldedMosfet& folded,
                                     const RuleSet& rules)
{
    try {
        return geom::fold(folded, rules);
    } catch (const Error& error) {
        throw Error::at_line(schematic.path, device.line, error.what());
    }
}

// one inverting stage: an nfet and a pfet on one gate net, folded to an even finger count
struct Stage {
    const Device* nfet;
    const Device* pfet;
    int fingers;
    int first;            // first contact column of the cell
    bool shared = false;  // the first column is the previous stage's last

    int last() const { return first + fingers; }
    int last_drain() const { return first + fingers - 1; }
};

void check_device(const Table& table, const Subckt& schematic, const Device& device)
{
    const bool nfet = device.model == nfet_model;
    if (!nfet && device.model != pfet_model)
        throw Error::at_line(schematic.path, device.line, "model " + device.model + " is not drawn by cellgen");
    const std::string& source = nfet ? table.ground : table.power;
    const std::string& body = nfet ? table.pwell_body : table.nwell_body;
    if (device.source != source || device.body != body)
        throw Error::at_line(schematic.path, device.line,
                             std::string(nfet ? "an nfet" : "a pfet") + " must have source " + source + " and body " + body);
    if (device.length != table.shape.gate_length)
        throw Error::at_line(schematic.path, device.line, "L must equal the template's gate length");
}

bool is_port(const Subckt& schematic, const std::string& net)
{
    return std::find(schematic.ports.begin(), schematic.ports.end(), net) != schematic.ports.end();
}

// the least even finger count at which both devices fit their diffusion bands
int fold_count(const Table& table, const Stage& stage)
{
    const auto& t = table.shape;
    const auto needed = [](Coord width, Coord band) { return static_cast<int>((width + band - 1) / band); };
    const int fingers = std::max(needed(stage.nfet->width, t.ndiff_top - t.ndiff_bottom),
                                 needed(stage.pfet->width, t.pdiff_top - t.pdiff_bottom));
    return std::max(2, fingers + fingers % 2);
}

// stages grouped by gate net and chained from the input port to the output port
std::vector<Stage> find_stages(const Table& table, const Subckt& schematic)
{
    std::vector<Stage> groups;
    for (const auto& device : schematic.devices) {
        check_device(table, schematic, device);
        auto group = std::find_if(groups.begin(), groups.end(),
                                  [&](const Stage& stage) {
                                      const Device* any = stage.nfet ? stage.nfet : stage.pfet;
                                      return any->gate == device.gate;
                                  });
        if (group == groups.end())
            group = groups.insert(groups.end(), Stage{nullptr, nullptr, 0, 0});
        const Device*& slot = device.model == nfet_model ? group->nfet : group->pfet;
        if (slot)
            throw Error::at_line(schematic.path, device.line,
                                 "a second device of this type on gate " + device.gate + ": give one device nf fingers");
        slot = &device;
    }
    if (groups.empty())
        throw Error::at_line(schematic.path, schematic.line, "a logic cell needs at least one nfet and one pfet");
    for (const auto& group : groups) {
        const Device& any = group.nfet ? *group.nfet : *group.pfet;
        if (!group.nfet || !group.pfet)
            throw Error::at_line(schematic.path, any.line, "gate " + any.gate + " needs one nfet and one pfet");
        if (group.nfet->drain != group.pfet->drain)
            throw Error::at_line(schematic.path, group.pfet->line, "the nfet and pfet on one gate must share a drain");
    }

    std::vector<Stage> stages;
    for (const auto& group : groups)
        if (is_port(schematic, group.nfet->gate))
            stages.push_back(group);
    if (stages.size() != 1)
        throw Error::at_line(schematic.path, schematic.line, "exactly one stage must take its gate from a port");
    while (!is_port(schematic, stages.back().nfet->drain)) {
        const auto next = std::find_if(groups.begin(), groups.end(), [&](const Stage& group) {
            return group.nfet->gate == stages.back().nfet->drain;
        });
        if (next == groups.end())
            throw Error::at_line(schematic.path, stages.back().nfet->line,
                                 "net " + stages.back().nfet->drain + " is neither a port nor a stage's gate");
        if (stages.size() == groups.size())
            throw Error::at_line(schematic.path, next->nfet->line, "the stages form a loop");
        stages.push_back(*next);
    }
    if (stages.size() != groups.size())
        throw Error::at_line(schematic.path, schematic.line, "a stage lies off the chain from input to output");

    // a later stage of two fingers keeps a column of its own, because its gate contact could
    // lie neither beside a shared column nor beyond its one drain strap
    for (std::size_t k = 0; k < stages.size(); ++k) {
        Stage& stage = stages[k];
        stage.fingers = fold_count(table, stage);
        for (const Device* device : {stage.nfet, stage.pfet})
            if (device->fingers != stage.fingers)
                throw Error::at_line(schematic.path, device->line,
                                     "nf=" + std::to_string(device->fingers) + ", where the stage folds to " +
                                         std::to_string(stage.fingers) + " fingers");
        stage.shared = k > 0 && stage.fingers >= 4;
        stage.first = k == 0 ? 0 : stages[k - 1].last() + (stage.shared ? 0 : 1);
    }
    return stages;
}

// pins in the schematic's port order
void order_pins(CellView& view, const Subckt& schematic)
{
    std::vector<Pin> pins;
    for (const auto& port : schematic.ports) {
        const auto found = std::find_if(view.pins.begin(), view.pins.end(),
                                        [&](const Pin& pin) { return pin.name == port; });
        if (found == view.pins.end())
            throw Error::at_line(schematic.path, schematic.line, "port " + port + " is not drawn in this cell");
        pins.push_back(*found);
    }
    if (pins.size() != view.pins.size())
        throw Error::at_line(schematic.path, schematic.line, "the cell draws ports that the schematic lacks");
    view.pins = pins;
}

// what the middle band of a logic cell holds: each stage's gate contacts, the input pin and a
// wide input stage's gate strip, the drain buses, and the links from each stage's last drain
// along the next stage's gate contacts
struct MiddleBand {
    std::vector<std::vector<int>> contacted;
    Rect input_pin;
    std::vector<Rect> input_strip;
    std::vector<std::vector<Rect>> buses;
    std::vector<std::optional<Rect>> links;
    std::vector<Rect> nets;  // every signal li1 of the band
};

MiddleBand plan_middle(const Template& t, const Measures& m, const std::vector<Stage>& stages)
{
    MiddleBand band{std::vector<std::vector<int>>(stages.size()),
                    on_column(t, m.half, 0, t.input_track_low, t.input_track_high),
                    {},
                    std::vector<std::vector<Rect>>(stages.size()),
                    std::vector<std::optional<Rect>>(stages.size()),
                    {}};

    // gate contacts: every source column short of the last drain, the input pin's column first;
    // a shared column lies too near the previous stage's last gate for one
    for (std::size_t k = 0; k < stages.size(); ++k)
        for (int j = stages[k].shared ? 2 : 0; j < stages[k].fingers - 1; j += 2)
            band.contacted[k].push_back(j);

    band.nets.push_back(band.input_pin);
    if (band.contacted[0].size() > 1) {
        band.input_strip.push_back(Rect::make(band.input_pin.x0, m.gate_contact.low,
                                              t.column_x(band.contacted[0].back()) + m.half + m.li_end,
                                              m.gate_contact.high));
        band.nets.push_back(band.input_strip.back());
    }
    for (std::size_t k = 0; k < stages.size(); ++k) {
        const Stage& stage = stages[k];
        if (stage.fingers > 2)
            band.buses[k] = {on_track(t, m.half, t.input_track_low, stage.first + 1, stage.last_drain()),
                             on_track(t, m.half, t.input_track_high, stage.first + 1, stage.last_drain())};
        band.nets.insert(band.nets.end(), band.buses[k].begin(), band.buses[k].end());
        if (k > 0) {
            band.links[k] = Rect::make(t.column_x(stages[k - 1].last_drain()) - m.half, m.gate_contact.low,
                                       t.column_x(stage.first + band.contacted[k].back()) + m.half + m.li_end,
                                       m.gate_contact.high);
            band.nets.push_back(*band.links[k]);
        }
    }
    return band;
}

struct FoldedStages {
    std::vector<geom::FoldedMosfetShapes> nfets;
    std::vector<geom::FoldedMosfetShapes> pfets;
};

// every stage's devices folded on its columns; the pfet gates end at POLY_TOP
FoldedStages fold_stages(const Table& table, const RuleSet& rules, const Subckt& schematic,
                         const std::vector<Stage>& stages, const MiddleBand& band, const Measures& m,
                         Coord poly_top)
{
    const auto& t = table.shape;
    const int low = t.output_track_low;
    const int high = t.output_track_high;

    // the contacts of a shared column lie within the narrower of its two diffusions
    const Coord end_enclosure = rules.at("licon.5c");
    const auto finger = [](const Device* device, int fingers) { return device->width / fingers; };
    std::vector<Coord> shared_ntop(stages.size(), t.height);
    std::vector<Coord> shared_pbottom(stages.size(), 0);
    for (std::size_t k = 1; k < stages.size(); ++k) {
        if (!stages[k].shared)
            continue;
        const Stage& before = stages[k - 1];
        const Stage& after = stages[k];
        shared_ntop[k] = t.ndiff_bottom +
                         std::min(finger(before.nfet, before.fingers), finger(after.nfet, after.fingers)) -
                         end_enclosure;
        shared_pbottom[k] = t.pdiff_top -
                            std::min(finger(before.pfet, before.fingers), finger(after.pfet, after.fingers)) +
                            end_enclosure;
    }

    FoldedStages folded;
    for (std::size_t k = 0; k < stages.size(); ++k) {
        const Stage& stage = stages[k];
        const int fingers = stage.fingers;
        const bool shares_last = k + 1 < stages.size() && stages[k + 1].shared;

        // s/d contacts stay inside their drain's li1, and source li1 stays clear of the middle band's nets
        std::vector<Span> nlimits(fingers + 1, Span{0, t.height});
        std::vector<Span> plimits(fingers + 1, Span{0, t.height});
        for (int j = 0; j <= fingers; ++j) {
            if (j % 2 == 1) {
                nlimits[j].low = t.track_y(low) - m.half + m.li_end;
                plimits[j].high = t.track_y(high) + m.half - m.li_end;
                if (j != fingers - 1) {
                    nlimits[j].high = t.track_y(t.input_track_low) + m.half - m.li_end;
                    plimits[j].low = t.track_y(t.input_track_high) - m.half + m.li_end;
                }
                continue;
            }
            const Coord x = t.column_x(stage.first + j);
            for (const Rect& rect : band.nets) {
                if (rect.x1 + m.li_space <= x - m.half || rect.x0 - m.li_space >= x + m.half)
                    continue;
                nlimits[j].high = std::min(nlimits[j].high, rect.y0 - m.li_space - m.li_end);
                plimits[j].low = std::max(plimits[j].low, rect.y1 + m.li_space + m.li_end);
            }
        }

        if (stage.shared) {
            nlimits.front().high = std::min(nlimits.front().high, shared_ntop[k]);
            plimits.front().low = std::max(plimits.front().low, shared_pbottom[k]);
        }
        if (shares_last) {
            nlimits.back().high = std::min(nlimits.back().high, shared_ntop[k + 1]);
            plimits.back().low = std::max(plimits.back().low, shared_pbottom[k + 1]);
        }

        // a shared column keeps its place, where an end column moves inward
        const Coord first_x = t.column_x(stage.first);
        const Coord last_x = t.column_x(stage.last());
        const Span edges{first_x - (stage.shared ? t.site_width : t.site_width / 2),
                         last_x + (shares_last ? t.site_width : t.site_width / 2)};
        const auto fold = [&](const Device& device, Coord outer_edge, Coord poly_end, std::vector<int> columns,
                              std::vector<Span> limits, std::optional<Coord> reach) {
            return fold_device(schematic, device,
                               {fingers, device.width, device.length, first_x, t.site_width, outer_edge, poly_end,
                                m.gate_contact, std::move(columns), std::move(limits), edges, reach},
                               rules);
        };
        folded.nfets.push_back(
            fold(*stage.nfet, t.ndiff_bottom, m.poly_margin, band.contacted[k], nlimits, t.gate_contact_reach));
        folded.pfets.push_back(fold(*stage.pfet, t.pdiff_top, poly_top, {}, plimits, std::nullopt));
        if (folded.nfets.back().diffusion.y1 > t.ndiff_top)
            throw Error::at_line(schematic.path, stage.nfet->line, "nfet finger is wider than the n diffusion band");
        if (folded.pfets.back().diffusion.y0 < t.pdiff_bottom)
            throw Error::at_line(schematic.path, stage.pfet->line, "pfet finger is wider than the p diffusion band");
    }
    return folded;
}

// where a shared column joins diffusions of two widths, the wider one stops poly.7 past its
// own gate, and that step must keep poly.4 from the narrower stage's poly
void step_shared_diffusions(const RuleSet& rules, const Subckt& schematic, const std::vector<Stage>& stages,
                            FoldedStages& folded)
{
    const Coord past_gate = rules.at("poly.7");
    const Coord poly_space = rules.at("poly.4");
    for (std::size_t k = 1; k < stages.size(); ++k) {
        if (!stages[k].shared)
            continue;
        for (auto* shapes : {&folded.nfets, &folded.pfets}) {
            auto& before = (*shapes)[k - 1];
            auto& after = (*shapes)[k];
            const Coord before_width = before.diffusion.height();
            const Coord after_width = after.diffusion.height();
            if (before_width == after_width)
                continue;
            Coord room = 0;
            if (after_width > before_width) {
                after.diffusion.x0 = after.gates.front().x0 - past_gate;
                room = after.diffusion.x0 - before.gates.back().x1;
            } else {
                before.diffusion.x1 = before.gates.back().x1 + past_gate;
                room = after.gates.front().x0 - before.diffusion.x1;
            }
            if (room < poly_space) {
                const Device* device = shapes == &folded.nfets ? stages[k].nfet : stages[k].pfet;
                throw Error::at_line(schematic.path, device->line,
                                     "the step of the diffusion shared with the stage before lies " +
                                         geom::format_um(room) + " from the narrower stage's poly, below " +
                                         geom::format_um(poly_space) + " (poly.4), when " +
                                         geom::format_um(past_gate) + " past the wider stage's gate (poly.7)");
            }
        }
    }
}

struct OutputShapes {
    std::vector<Rect> pin;
    std::vector<Rect> extensions;
    Coord diffusion = 0;
};

// one stage's devices, gate strip, npc, drain wiring and source straps. With OPEN_TOP the top
// edge is the middle of a double-height cell: source straps run to it and each drain column
// goes on to it, to meet its mirror under the middle rail.
void draw_stage(Drawing& drawing, const Table& table, const Measures& m, const std::vector<Stage>& stages,
                std::size_t k, const MiddleBand& band, const FoldedStages& folded, const std::string& output,
                bool open_top, OutputShapes& out)
{
    const auto& t = table.shape;
    const Stage& stage = stages[k];
    const int fingers = stage.fingers;
    const auto& nfet = folded.nfets[k];
    const auto& pfet = folded.pfets[k];
    const int low = t.output_track_low;
    const int high = t.output_track_high;
    const Coord width = drawing.view().width;
    const bool last_stage = k + 1 == stages.size();

    // drains: every column reaches the buses, the last one runs the full height
    std::vector<Rect> drains;
    for (int j = 1; j < fingers; j += 2) {
        if (j == fingers - 1) {
            drains.insert(drains.begin(), on_column(t, m.half, stage.first + j, low, high));
        } else {
            drains.push_back(on_column(t, m.half, stage.first + j, low, t.input_track_low));
            drains.push_back(on_column(t, m.half, stage.first + j, t.input_track_high, high));
        }
    }
    drains.insert(drains.end(), band.buses[k].begin(), band.buses[k].end());

    if (last_stage)
        for (int j = 1; j < fingers; j += 2)
            out.diffusion += drain_area(nfet, j) + drain_area(pfet, j);

    // devices, with the strip drawn once for both and a shared column's contacts once
    for (auto device : {nfet, pfet}) {
        if (stage.shared)
            device.contacts.front().clear();
        drawing.device(device);
    }
    drawing.gate_strip(nfet);

    // one npc band along the stage's contacts, reaching a side edge that it comes near
    Coord npc_left = nfet.gate_contacts.front().x0 - m.npc_enclosure;
    Coord npc_right = nfet.gate_contacts.back().x1 + m.npc_enclosure;
    if (npc_left < m.npc_margin)
        npc_left = 0;
    if (width - npc_right < m.npc_margin)
        npc_right = width;
    drawing.rect("npc", npc_left, m.gate_contact.low - m.npc_enclosure, npc_right,
                 m.gate_contact.high + m.npc_enclosure);

    // each bus widens away from the middle band over the whole stage, up to the li1 spacing
    // from the source li1 that the fingers keep
    std::vector<Rect> widened;
    if (!band.buses[k].empty()) {
        const Rect& nbus = band.buses[k][0];
        const Rect& pbus = band.buses[k][1];
        Coord bottom = t.track_y(low) - m.half;
        Coord top = t.track_y(high) + m.half;
        for (int j = 0; j <= fingers; j += 2) {
            const Coord x = nfet.columns[j];
            if (x + m.half + m.li_space <= nbus.x0 || x - m.half - m.li_space >= nbus.x1)
                continue;
            bottom = std::max(bottom, nfet.contacts[j].back().y1 + m.li_end + m.li_space);
            top = std::min(top, pfet.contacts[j].front().y0 - m.li_end - m.li_space);
        }
        if (bottom < nbus.y0)
            widened.push_back(Rect::make(nbus.x0, bottom, nbus.x1, nbus.y0));
        if (top > pbus.y1)
            widened.push_back(Rect::make(pbus.x0, pbus.y1, pbus.x1, top));
    }
    if (open_top)
        for (int j = 1; j < fingers; j += 2) {
            const Coord x = t.column_x(stage.first + j);
            widened.push_back(Rect::make(x - m.half, t.track_y(high) + m.half, x + m.half, t.height));
        }

    // drain wiring: the output pin, or an inner net
    const auto wire = [&](const std::vector<Rect>& rects, std::vector<Rect>& pin) {
        for (const Rect& rect : rects) {
            if (last_stage) {
                drawing.li_pin(output, rect);
                pin.push_back(rect);
            } else {
                drawing.li_obstruction(rect.x0, rect.y0, rect.x1, rect.y1);
            }
        }
    };
    wire(drains, out.pin);
    wire(widened, out.extensions);
    if (const auto& link = band.links[k])
        drawing.li_obstruction(link->x0, link->y0, link->x1, link->y1);

    // source straps to the rails
    const Coord top = t.track_y(t.track_count() - 1);
    const Coord strap_top = open_top ? t.height : t.height - m.li_margin;
    for (int j = stage.shared ? 2 : 0; j <= fingers; j += 2) {
        const Coord x = nfet.columns[j];
        drawing.strap(x, nfet.contacts[j].back().y1 + m.li_end, m.li_margin, t.track_y(0), m.half, m.mcon_half);
        drawing.strap(x, pfet.contacts[j].front().y0 - m.li_end, strap_top, top, m.half, m.mcon_half);
    }
}

Coord logic_width(const Template& t, const std::vector<Stage>& stages)
{
    return stages.back().last() * t.site_width + t.site_width;
}

// the stages of a logic cell and its signal pins, on a drawing that has its frame or gets it later
void draw_stages(Drawing& drawing, const Table& table, const RuleSet& rules, const Subckt& schematic,
                 const std::vector<Stage>& stages, bool open_top)
{
    const auto& t = table.shape;
    const Measures m = measures(t, rules);
    const MiddleBand band = plan_middle(t, m, stages);
    FoldedStages folded =
        fold_stages(table, rules, schematic, stages, band, m, open_top ? t.height : t.height - m.poly_margin);
    step_shared_diffusions(rules, schematic, stages, folded);

    const std::string& input = stages.front().nfet->gate;
    const std::string& output = stages.back().nfet->drain;
    OutputShapes out;
    for (std::size_t k = 0; k < stages.size(); ++k)
        draw_stage(drawing, table, m, stages, k, band, folded, output, open_top, out);

    // pins
    drawing.li_pin(input, band.input_pin);
    for (const Rect& rect : band.input_strip)
        drawing.li_pin(input, rect);

    auto& view = drawing.view();
    const Stage& first = stages.front();
    const Coord input_gate = first.nfet->width * first.nfet->length + first.pfet->width * first.pfet->length;
    view.pins.push_back({input, "INPUT", "SIGNAL", "li1", {band.input_pin}, input_gate, 0, band.input_strip});
    view.pins.push_back({output, "OUTPUT", "SIGNAL", "li1", out.pin, 0, out.diffusion, out.extensions});
    view.logic.push_back({output, (stages.size() % 2 ? "~" : "") + input});
}

CellView draw_logic(const Table& table, const RuleSet& rules, const Subckt& schematic)
{
    const auto stages = find_stages(table, schematic);
    Drawing drawing = start_cell(table, rules, schematic.name, logic_width(table.shape, stages));
    draw_stages(drawing, table, rules, schematic, stages, false);
    return drawing.view();
}

// one row of a double-height cell: every device with half its width and fingers
Subckt half_schematic(const Subckt& schematic)
{
    Subckt half = schematic;
    for (auto& device : half.devices) {
        if (device.fingers % 2 != 0 || device.width % (2 * geom::grid_nm) != 0)
            throw Error::at_line(schematic.path, device.line,
                                 "a double-height cell splits each device in two equal rows: nf must be even and "
                                 "W a multiple of 0.01");
        device.fingers /= 2;
        device.width /= 2;
    }
    return half;
}

// a shape of the lower row and its mirror about the middle rail, as one where it reaches the rail
std::vector<Rect> with_mirror(const Rect& rect, Coord axis)
{
    if (rect.y1 == axis)
        return {Rect::make(rect.x0, rect.y0, rect.x1, 2 * axis - rect.y0)};
    if (rect.y1 > axis)
        throw Error("a shape of the lower row crosses the middle rail at y = " + geom::format_um(axis));
    return {rect, Rect::make(rect.x0, 2 * axis - rect.y1, rect.x1, 2 * axis - rect.y0)};
}

std::vector<Rect> with_mirrors(const std::vector<Rect>& rects, Coord axis)
{
    std::vector<Rect> result;
    for (const Rect& rect : rects) {
        const auto both = with_mirror(rect, axis);
        result.insert(result.end(), both.begin(), both.end());
    }
    return result;
}

// Boundary, rails, well, implants and bodies of a double-height cell: ground on the outer
// rails, power in the middle, one nwell across the middle and implants mirrored about it.
void draw_double_frame(Drawing& drawing, const Table& table, const RuleSet& rules)
{
    const auto& t = table.shape;
    const Coord width = drawing.view().width;
    const Coord middle = t.height;
    const Coord height = 2 * t.height;
    const Coord rail = t.rail_half_width;

    drawing.rect("boundary", 0, 0, width, height);
    drawing.rect("standard_cell", 0, 0, width, height);

    std::vector<Rect> ground;
    for (const Coord y : {Coord{0}, middle, height}) {
        drawing.rect("met1", 0, y - rail, width, y + rail);
        drawing.rect("met1_pin", 0, y - rail, width, y + rail);
        drawing.label("met1_label", y == middle ? table.power : table.ground, width / 2, y);
        if (y != middle)
            ground.push_back(Rect::make(0, y - rail, width, y + rail));
    }
    auto& pins = drawing.view().pins;
    pins.push_back({table.ground, "INOUT", "GROUND", "met1", ground});
    pins.push_back({table.power, "INOUT", "POWER", "met1", {Rect::make(0, middle - rail, width, middle + rail)}});

    const Coord well_top = height - t.well_edge;
    const Coord overhang = implant_overhang(rules);
    drawing.rect("nwell", -t.well_overhang, t.well_edge, width + t.well_overhang, well_top);
    drawing.rect("nsdm", 0, -overhang, width, t.well_edge);
    drawing.rect("psdm", 0, t.well_edge, width, well_top);
    drawing.rect("nsdm", 0, well_top, width, height + overhang);

    const Coord x = t.column_x(0);
    const Coord size = rules.at("mcon.1");
    const Coord half = size / 2;
    drawing.rect("pwell_pin", x - half, 0, x + half, size);
    drawing.label("pwell_label", table.pwell_body, x, half);
    drawing.rect("nwell_pin", x - half, middle - size, x + half, middle);
    drawing.label("nwell_label", table.nwell_body, x, middle - half);
    pins.push_back({table.pwell_body, "INOUT", "GROUND", "pwell", {Rect::make(x - half, 0, x + half, size)}});
    pins.push_back({table.nwell_body, "INOUT", "POWER", "nwell",
                    {Rect::make(-t.well_overhang, t.well_edge, width + t.well_overhang, well_top)}});
}

// A logic cell over two rows on the double site: the lower row drawn from the half schematic
// as a single-height cell open at its top edge, and the upper row its mirror, so that poly
// columns, source straps and drain columns run on through the middle rail.
CellView draw_double_logic(const Table& table, const RuleSet& rules, const Subckt& schematic)
{
    const auto& t = table.shape;
    const Subckt half_circuit = half_schematic(schematic);
    const auto stages = find_stages(table, half_circuit);
    const Coord width = logic_width(t, stages);
    const Coord axis = t.height;

    Drawing lower(table, schematic.name, width);
    draw_stages(lower, table, rules, half_circuit, stages, true);
    const CellView& half = lower.view();

    Drawing drawing(table, schematic.name, width);
    auto& view = drawing.view();
    view.rows = 2;
    view.site = table.double_site;
    draw_double_frame(drawing, table, rules);
    for (const auto& layer : half.layout.layers()) {
        if (!half.layout.polygons(layer).empty())
            throw Error::at_line(schematic.path, schematic.line, "a double-height row draws no polygons");
        for (const Rect& rect : with_mirrors(half.layout.rects(layer), axis))
            view.layout.add(layer, rect);
        for (const Label& label : half.layout.labels(layer)) {
            view.layout.add(layer, label);
            view.layout.add(layer, Label{label.text, label.x, 2 * axis - label.y});
        }
    }
    for (const Pin& pin : half.pins) {
        Pin both = pin;
        both.rects = with_mirrors(pin.rects, axis);
        both.extensions = with_mirrors(pin.extensions, axis);
        both.gate_area *= 2;
        both.diff_area *= 2;
        view.pins.push_back(both);
    }
    view.li_obstructions = with_mirrors(half.li_obstructions, axis);
    view.logic = half.logic;
    return drawing.view();
}

CellView draw_tap(const Table& table, const RuleSet& rules, const Subckt& schematic)
{
    const auto& t = table.shape;
    Drawing drawing(table, schematic.name, t.site_width);
    drawing.view().lef_class = "CORE WELLTAP";
    draw_frame(drawing, table);

    const Coord x = t.column_x(0);
    const Coord contact = rules.at("licon.1");
    const Coord half = contact / 2;
    const Coord mcon_half = rules.at("mcon.1") / 2;
    const Coord li_end = rules.at("li.5");
    const Coord li_margin = rules.at("li.3") / 2;
    const Coord overhang = implant_overhang(rules);
    const Coord enclosure = std::max(rules.at("psdm.5a"), rules.at("nsdm.5a"));
    const Coord width = t.site_width;

    // p tap under the ground rail, n tap under the power rail; each has its own implant
    // and keeps a band of the logic cells' implant along the edge, so that rows sharing
    // a rail see one implant across it
    const Coord tap_low = overhang + enclosure;
    const Coord tap_high = tap_low + t.tap_length;
    const Coord licon = (tap_low + tap_high) / 2 - half;
    const Coord implant_high = tap_high + enclosure;
    if (t.height - implant_high <= t.well_edge || implant_high >= t.well_edge)
        throw Error::in_file(table.path, "the tap implants reach the well edge");
    if (licon - tap_low < rules.at("licon.7"))
        throw Error::in_file(table.path, "the tap encloses its contact by less than licon.7");

    drawing.rect("nsdm", 0, -overhang, width, overhang);
    drawing.rect("psdm", 0, overhang, width, implant_high);
    drawing.rect("tap", x - half, tap_low, x + half, tap_high);
    drawing.rect("licon", x - half, licon, x + half, licon + contact);
    drawing.li_obstruction(x - half, li_margin, x + half, licon + contact + li_end);
    drawing.rect("mcon", x - mcon_half, t.track_y(0) - mcon_half, x + mcon_half, t.track_y(0) + mcon_half);

    const Coord h = t.height;
    const Coord top = t.track_y(t.track_count() - 1);
    drawing.rect("psdm", 0, h - overhang, width, h + overhang);
    drawing.rect("nsdm", 0, h - implant_high, width, h - overhang);
    drawing.rect("tap", x - half, h - tap_high, x + half, h - tap_low);
    drawing.rect("licon", x - half, h - licon - contact, x + half, h - licon);
    drawing.li_obstruction(x - half, h - licon - contact - li_end, x + half, h - li_margin);
    drawing.rect("mcon", x - mcon_half, top - mcon_half, x + mcon_half, top + mcon_half);
    return drawing.view();
}

// HI from a pfet whose gate is LO, and LO from an nfet whose gate is HI, so that no
// gate is tied straight to a rail. Each gate is contacted in the middle band on the
// side away from the other, and each output turns along a rail-side track to its drain.
CellView draw_tie(const Table& table, const RuleSet& rules, const Subckt& schematic)
{
    const auto& t = table.shape;
    const Device* nfet = nullptr;
    const Device* pfet = nullptr;
    for (const auto& device : schematic.devices) {
        check_device(table, schematic, device);
        const Device*& slot = device.model == nfet_model ? nfet : pfet;
        if (slot)
            throw Error::at_line(schematic.path, device.line, "a tie cell has one nfet and one pfet");
        slot = &device;
    }
    if (!nfet || !pfet)
        throw Error::at_line(schematic.path, schematic.line, "a tie cell has one nfet and one pfet");
    if (nfet->gate != pfet->drain || pfet->gate != nfet->drain)
        throw Error::at_line(schematic.path, pfet->line, "each device's gate must be the other's drain");
    for (const Device* device : {nfet, pfet}) {
        if (device->fingers != 1)
            throw Error::at_line(schematic.path, device->line, "a tie device has one finger");
        if (!is_port(schematic, device->drain))
            throw Error::at_line(schematic.path, device->line, "net " + device->drain + " must be a port");
    }

    const int columns = 3;
    const Coord width = columns * t.site_width;
    const auto [half, li_end, li_space, li_margin, poly_margin, npc_margin, npc_enclosure, mcon_half, gate_contact] =
        measures(t, rules);
    const int low = t.output_track_low;
    const int high = t.output_track_high;
    Drawing drawing = start_cell(table, rules, schematic.name, width);

    // LO: pfet gate contact in column 0, nfet drain in column 1
    // HI: nfet gate contact in column 2, pfet drain in column 1
    const std::vector<Rect> low_pin{on_column(t, half, 0, low, t.input_track_high), on_track(t, half, low, 0, 1),
                                    on_column(t, half, 1, low, low + 2)};
    const std::vector<Rect> high_pin{on_column(t, half, 2, t.input_track_low, high), on_track(t, half, high, 1, 2),
                                     on_column(t, half, 1, high - 2, high)};

    const auto fold = [&](const Device& device, int first, Coord outer_edge, Coord poly_end, int contacted,
                          std::vector<Span> limits) {
        return fold_device(schematic, device,
                           {1, device.width, device.length, t.column_x(first), t.site_width, outer_edge, poly_end,
                            gate_contact, {contacted}, std::move(limits), Span{0, width}},
                           rules);
    };
    const auto n = fold(*nfet, 1, t.ndiff_bottom, poly_margin, 1,
                        {Span{low_pin[2].y0 + li_end, low_pin[2].y1 - li_end},
                         Span{0, high_pin[0].y0 - li_space - li_end}});
    const auto p = fold(*pfet, 0, t.pdiff_top, t.height - poly_margin, 0,
                        {Span{low_pin[0].y1 + li_space + li_end, t.height},
                         Span{high_pin[2].y0 + li_end, high_pin[2].y1 - li_end}});

    // devices
    for (const auto* device : {&n, &p}) {
        drawing.device(*device);
        drawing.gate_strip(*device);
        for (const Rect& licon : device->gate_contacts) {
            // npc runs out to the nearer side edge, inside the band where neighbours merge
            const bool left = licon.x0 + licon.x1 < width;
            drawing.rect("npc", left ? 0 : licon.x0 - npc_enclosure, licon.y0 - npc_enclosure,
                         left ? licon.x1 + npc_enclosure : width, licon.y1 + npc_enclosure);
        }
    }

    // outputs
    const auto gate_area = [](const Device& device) { return device.width * device.length; };
    drawing.view().pins.push_back(
        {nfet->drain, "OUTPUT", "SIGNAL", "li1", low_pin, gate_area(*pfet), drain_area(n, 0)});
    drawing.view().pins.push_back(
        {pfet->drain, "OUTPUT", "SIGNAL", "li1", high_pin, gate_area(*nfet), drain_area(p, 1)});
    for (const auto& pin : drawing.view().pins)
        if (pin.lef_layer == "li1")
            for (const Rect& rect : pin.rects)
                drawing.li_pin(pin.name, rect);

    // source straps to the rails
    const Coord top = t.track_y(t.track_count() - 1);
    drawing.strap(n.columns[1], n.contacts[1].back().y1 + li_end, li_margin, t.track_y(0), half, mcon_half);
    drawing.strap(p.columns[0], p.contacts[0].front().y0 - li_end, t.height - li_margin, top, half, mcon_half);

    auto& view = drawing.view();
    view.logic.push_back({pfet->drain, "1'b1"});
    view.logic.push_back({nfet->drain, "1'b0"});
    return view;
}

CellView draw_fill(const Table& table, const RuleSet& rules, const Subckt& schematic)
{
    const int sites = table.cell(schematic.name).sites;
    Drawing drawing = start_cell(table, rules, schematic.name, sites * table.shape.site_width);
    drawing.view().lef_class = "CORE SPACER";
    return drawing.view();
}

// the two devices of a decap cell: an nfet whose gate is the power rail and a pfet whose
// gate is the ground rail, each one finger with both ends of its channel on its own rail
std::pair<const Device*, const Device*> decap_devices(const Table& table, const Subckt& schematic)
{
    const Device* nfet = nullptr;
    const Device* pfet = nullptr;
    for (const auto& device : schematic.devices) {
        const bool n = device.model == nfet_model;
        if (!n && device.model != pfet_model)
            throw Error::at_line(schematic.path, device.line, "model " + device.model + " is not drawn by cellgen");
        const Device*& slot = n ? nfet : pfet;
        if (slot)
            throw Error::at_line(schematic.path, device.line, "a decap cell has one nfet and one pfet");
        slot = &device;
        const std::string& rail = n ? table.ground : table.power;
        const std::string& gate = n ? table.power : table.ground;
        const std::string& body = n ? table.pwell_body : table.nwell_body;
        if (device.drain != rail || device.source != rail || device.gate != gate || device.body != body)
            throw Error::at_line(schematic.path, device.line,
                                 std::string(n ? "a decap nfet" : "a decap pfet") + " must have gate " + gate +
                                     ", source and drain " + rail + " and body " + body);
        if (device.fingers != 1)
            throw Error::at_line(schematic.path, device.line, "a decap device has one finger");
    }
    if (!nfet || !pfet)
        throw Error::at_line(schematic.path, schematic.line, "a decap cell has one nfet and one pfet");
    return {nfet, pfet};
}

// Each device runs its channel along x between contact columns on the first and last
// vertical tracks. Its gate is contacted by a tab into the middle band, the two tabs a
// quarter of the cell in from either side, and li1 runs from each tab across the other
// band to its rail.
CellView draw_decap(const Table& table, const RuleSet& rules, const Subckt& schematic)
{
    const auto& t = table.shape;
    const auto [nfet, pfet] = decap_devices(table, schematic);
    const int sites = table.cell(schematic.name).sites;
    const Coord width = sites * t.site_width;
    const auto [half, li_end, li_space, li_margin, poly_margin, npc_margin, npc_enclosure, mcon_half, gate_contact] =
        measures(t, rules);
    const Coord contact = rules.at("licon.1");
    const Coord endcap = rules.at("poly.8");
    const Coord poly_space = rules.at("poly.2");
    const Coord poly_enclosure = rules.at("licon.8");
    const Coord tab_side = rules.at("licon.8a");

    // middle band: each tab's contact keeps the contact spacing from its own diffusion
    // (from p diffusion with the psdm enclosure, as Magic's rule has it), and each tab
    // keeps the poly spacing from the other device's gate end
    const Coord n_top = t.ndiff_bottom + nfet->width;
    const Coord p_bottom = t.pdiff_top - pfet->width;
    const Span n_contact{n_top + rules.at("licon.14"), n_top + rules.at("licon.14") + contact};
    const Span p_contact{p_bottom - rules.at("licon.9") - rules.at("psdm.5a") - contact,
                         p_bottom - rules.at("licon.9") - rules.at("psdm.5a")};
    const Coord n_gate_end = n_top + endcap;
    const Coord p_gate_end = p_bottom - endcap;
    if (p_contact.low - poly_enclosure - n_gate_end < poly_space)
        throw Error::at_line(schematic.path, pfet->line,
                             "the pfet's gate tab lies " +
                                 geom::format_um(p_contact.low - poly_enclosure - n_gate_end) +
                                 " from the nfet's gate end, below " + geom::format_um(poly_space) + " (poly.2)");
    if (p_gate_end - (n_contact.high + poly_enclosure) < poly_space)
        throw Error::at_line(schematic.path, nfet->line,
                             "the nfet's gate tab lies " +
                                 geom::format_um(p_gate_end - n_contact.high - poly_enclosure) +
                                 " from the pfet's gate end, below " + geom::format_um(poly_space) + " (poly.2)");

    // implants meet above the well edge where the pfet's tab contact needs it (licon.9)
    const Coord implant_edge = std::max(t.well_edge, p_contact.high + rules.at("licon.9"));
    if (p_bottom - implant_edge < rules.at("psdm.5a") || implant_edge - n_top < rules.at("nsdm.5a"))
        throw Error::at_line(schematic.path, pfet->line, "no implant edge keeps both diffusions enclosed");

    // class CORE, as the OpenROAD platform of the kit gives its decap cells, because the placer
    // takes a CORE SPACER for a filler that remove_fillers may take out
    Drawing drawing(table, schematic.name, width);
    drawing.view().lef_class = "CORE";
    draw_frame(drawing, table);
    drawing.rect("nsdm", 0, -implant_overhang(rules), width, implant_edge);
    drawing.rect("psdm", 0, implant_edge, width, t.height + implant_overhang(rules));
    draw_bodies(drawing, table, rules);

    const auto fold = [&](const Device& device, Coord outer_edge, Coord poly_end, Span tab_contact) {
        return fold_device(schematic, device,
                           {1, device.width, device.length, t.column_x(0), (sites - 1) * t.site_width, outer_edge,
                            poly_end, tab_contact, {}, {}, Span{0, width}},
                           rules);
    };
    auto n = fold(*nfet, t.ndiff_bottom, poly_margin, n_contact);
    auto p = fold(*pfet, t.pdiff_top, t.height - poly_margin, p_contact);
    n.gates.front().y1 = n_gate_end;
    p.gates.front().y0 = p_gate_end;
    drawing.device(n);
    drawing.device(p);

    // gate tabs
    const Coord n_x = t.column_x(sites / 4);
    const Coord p_x = t.column_x(sites - 1 - sites / 4);
    const Coord tab_half = half + tab_side;
    for (const auto& [x, gate] : {std::pair{n_x, n.gates.front()}, std::pair{p_x, p.gates.front()}})
        if (x - tab_half < gate.x0 || x + tab_half > gate.x1)
            throw Error::at_line(schematic.path, schematic.line, "a gate tab lies past the end of its gate");
    if (p_x - n_x - 2 * tab_half < poly_space)
        throw Error::at_line(schematic.path, schematic.line, "the gate tabs lie closer than poly.2");
    drawing.rect("poly", n_x - tab_half, n_top, n_x + tab_half, n_contact.high + poly_enclosure);
    drawing.rect("poly", p_x - tab_half, p_contact.low - poly_enclosure, p_x + tab_half, p_bottom);
    drawing.rect("licon", n_x - half, n_contact.low, n_x + half, n_contact.high);
    drawing.rect("licon", p_x - half, p_contact.low, p_x + half, p_contact.high);
    drawing.rect("npc", n_x - half - npc_enclosure, n_contact.low - npc_enclosure, p_x + half + npc_enclosure,
                 p_contact.high + npc_enclosure);

    // li1 to the rails: the tabs across the other band, the contact columns to their own
    const Coord top = t.track_y(t.track_count() - 1);
    const Coord bottom = t.track_y(0);
    drawing.strap(n_x, n_contact.low - li_end, t.height - li_margin, top, half, mcon_half);
    drawing.strap(p_x, p_contact.high + li_end, li_margin, bottom, half, mcon_half);
    for (std::size_t j = 0; j < n.columns.size(); ++j) {
        drawing.strap(n.columns[j], n.contacts[j].back().y1 + li_end, li_margin, bottom, half, mcon_half);
        drawing.strap(p.columns[j], p.contacts[j].front().y0 - li_end, t.height - li_margin, top, half, mcon_half);
    }
    return drawing.view();
}

}  // namespace

CellView draw_cell(const Table& table, const RuleSet& rules, const Subckt& schematic, const std::string& kind,
                   int rows)
{
    if ((kind == "tap" || kind == "fill") && !schematic.devices.empty())
        throw Error::at_line(schematic.path, schematic.devices.front().line, "a " + kind + " cell has no devices");
    if (rows == 2 && kind != "logic")
        throw Error::at_line(schematic.path, schematic.line, "only a logic cell spans two rows");
    CellView view = kind == "logic" ? (rows == 2 ? draw_double_logic(table, rules, schematic)
                                                 : draw_logic(table, rules, schematic))
                    : kind == "tie" ? draw_tie(table, rules, schematic)
                    : kind == "tap" ? draw_tap(table, rules, schematic)
                    : kind == "decap" ? draw_decap(table, rules, schematic)
                                      : draw_fill(table, rules, schematic);
    order_pins(view, schematic);
    return view;
}

}  // namespace ixtrak::cellgen
