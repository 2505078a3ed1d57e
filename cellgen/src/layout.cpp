#include "ixtrak/cellgen/layout.hpp"

#include <algorithm>
#include <set>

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
        : table_(table), view_{geom::Cell(name), width, "CORE", {}, {}, {}}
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

struct Stage {
    const Device* nfet;
    const Device* pfet;
};

Stage find_stage(const Table& table, const Subckt& schematic)
{
    const Device* nfet = nullptr;
    const Device* pfet = nullptr;
    for (const auto& device : schematic.devices) {
        const Device** slot = nullptr;
        if (device.model == nfet_model)
            slot = &nfet;
        else if (device.model == pfet_model)
            slot = &pfet;
        else
            throw Error::at_line(schematic.path, device.line, "model " + device.model + " is not drawn by cellgen");
        if (*slot)
            throw Error::at_line(schematic.path, device.line,
                                 "only single-stage cells with one nfet and one pfet are drawn so far");
        *slot = &device;
    }
    if (!nfet || !pfet)
        throw Error::at_line(schematic.path, schematic.line, "a logic cell needs one nfet and one pfet");

    const auto fail = [&](const Device& device, const std::string& message) {
        throw Error::at_line(schematic.path, device.line, message);
    };
    if (nfet->gate != pfet->gate || nfet->drain != pfet->drain)
        fail(*pfet, "the nfet and pfet must share gate and drain");
    if (nfet->source != table.ground || nfet->body != table.pwell_body)
        fail(*nfet, "the nfet must have source " + table.ground + " and body " + table.pwell_body);
    if (pfet->source != table.power || pfet->body != table.nwell_body)
        fail(*pfet, "the pfet must have source " + table.power + " and body " + table.nwell_body);
    for (const Device* device : {nfet, pfet}) {
        if (device->length != table.shape.gate_length)
            fail(*device, "L must equal the template's gate length");
        if (device->fingers != 2)
            fail(*device, "nf must be 2: wider stages are not drawn yet");
    }

    const auto& ports = schematic.ports;
    for (const auto& net : {nfet->gate, nfet->drain})
        if (std::find(ports.begin(), ports.end(), net) == ports.end())
            fail(*nfet, "net " + net + " must be a port");
    return {nfet, pfet};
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

CellView draw_logic(const Table& table, const RuleSet& rules, const Subckt& schematic)
{
    const auto& t = table.shape;
    const Stage stage = find_stage(table, schematic);
    const int fingers = stage.nfet->fingers;
    const Coord width = (fingers + 1) * t.site_width;
    const Coord contact = rules.at("licon.1");
    const Coord half = contact / 2;
    const Coord li_end = rules.at("li.5");
    const Coord li_space = rules.at("li.3");
    const Coord li_margin = li_space / 2;
    const Coord poly_margin = rules.at("poly.2") / 2;

    Drawing drawing(table, schematic.name, width);
    draw_frame(drawing, table);
    draw_implants(drawing, table, rules);
    draw_bodies(drawing, table, rules);

    // pins: input in the left column, output on the first drain column
    const std::string& input = stage.nfet->gate;
    const Coord input_x = t.column_x(0);
    const Rect input_pin = Rect::make(input_x - half, t.track_y(t.input_track_low) - half, input_x + half,
                                      t.track_y(t.input_track_high) + half);
    const std::string& output = stage.nfet->drain;
    const Coord output_x = t.column_x(1);
    const Rect output_pin = Rect::make(output_x - half, t.track_y(t.output_track_low) - half, output_x + half,
                                       t.track_y(t.output_track_high) + half);

    // s/d contacts stay inside the output pin and clear of the input pin
    std::vector<Span> nlimits(fingers + 1, Span{0, t.height});
    std::vector<Span> plimits(fingers + 1, Span{0, t.height});
    for (int i = 0; i <= fingers; ++i) {
        if (i % 2 == 1) {
            nlimits[i].low = output_pin.y0 + li_end;
            plimits[i].high = output_pin.y1 - li_end;
        } else if (i == 0) {
            nlimits[i].high = input_pin.y0 - li_space - li_end;
            plimits[i].low = input_pin.y1 + li_space + li_end;
        }
    }

    // the nfet draws the shared gate strip and its contact in the input column
    const Span gate_contact{t.poly_contact_bottom, t.poly_contact_bottom + contact};
    const auto fold = [&](const Device& device, Coord outer_edge, Coord poly_end, std::vector<int> contacted,
                          std::vector<Span> limits) {
        try {
            return geom::fold({fingers, device.width, device.length, t.column_x(0), t.site_width, outer_edge, poly_end,
                               gate_contact, std::move(contacted), std::move(limits)},
                              rules);
        } catch (const Error& error) {
            throw Error::at_line(schematic.path, device.line, error.what());
        }
    };
    const auto nfet = fold(*stage.nfet, t.ndiff_bottom, poly_margin, {0}, nlimits);
    const auto pfet = fold(*stage.pfet, t.pdiff_top, t.height - poly_margin, {}, plimits);
    if (nfet.diffusion.y1 > t.ndiff_top)
        throw Error::at_line(schematic.path, stage.nfet->line, "nfet finger is wider than the n diffusion band");
    if (pfet.diffusion.y0 < t.pdiff_bottom)
        throw Error::at_line(schematic.path, stage.pfet->line, "pfet finger is wider than the p diffusion band");

    // devices
    for (const auto* device : {&nfet, &pfet}) {
        const Rect& diffusion = device->diffusion;
        drawing.rect("diff", diffusion.x0, diffusion.y0, diffusion.x1, diffusion.y1);
        for (const Rect& gate : device->gates)
            drawing.rect("poly", gate.x0, gate.y0, gate.x1, gate.y1);
        for (const auto& column : device->contacts)
            for (const Rect& licon : column)
                drawing.rect("licon", licon.x0, licon.y0, licon.x1, licon.y1);
    }
    drawing.rect("poly", nfet.strip.x0, nfet.strip.y0, nfet.strip.x1, nfet.strip.y1);
    const Coord npc_enclosure = rules.at("licon.15");
    for (const Rect& licon : nfet.gate_contacts) {
        drawing.rect("licon", licon.x0, licon.y0, licon.x1, licon.y1);
        drawing.rect("npc", 0, licon.y0 - npc_enclosure, licon.x1 + npc_enclosure, licon.y1 + npc_enclosure);
    }

    // pins
    drawing.rect("li", input_pin.x0, input_pin.y0, input_pin.x1, input_pin.y1);
    drawing.rect("li_pin", input_pin.x0, input_pin.y0, input_pin.x1, input_pin.y1);
    drawing.label("li_label", input, input_x, t.track_y((t.input_track_low + t.input_track_high) / 2));
    drawing.rect("li", output_pin.x0, output_pin.y0, output_pin.x1, output_pin.y1);
    drawing.rect("li_pin", output_pin.x0, output_pin.y0, output_pin.x1, output_pin.y1);
    drawing.label("li_label", output, output_x, t.track_y((t.output_track_low + t.output_track_high) / 2));

    // source straps to the rails
    const Coord mcon_half = rules.at("mcon.1") / 2;
    const Coord top = t.track_y(t.track_count() - 1);
    for (int i = 0; i <= fingers; i += 2) {
        const Coord x = nfet.columns[i];
        drawing.li_obstruction(x - half, li_margin, x + half, nfet.contacts[i].back().y1 + li_end);
        drawing.rect("mcon", x - mcon_half, t.track_y(0) - mcon_half, x + mcon_half, t.track_y(0) + mcon_half);
        drawing.li_obstruction(x - half, pfet.contacts[i].front().y0 - li_end, x + half, t.height - li_margin);
        drawing.rect("mcon", x - mcon_half, top - mcon_half, x + mcon_half, top + mcon_half);
    }

    auto& view = drawing.view();
    view.pins.push_back({input, "INPUT", "SIGNAL", "li1", {input_pin}});
    view.pins.push_back({output, "OUTPUT", "SIGNAL", "li1", {output_pin}});
    view.logic.push_back({output, "~" + input});
    return view;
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

CellView draw_fill(const Table& table, const RuleSet& rules, const Subckt& schematic)
{
    Drawing drawing(table, schematic.name, table.shape.site_width);
    drawing.view().lef_class = "CORE SPACER";
    draw_frame(drawing, table);
    draw_implants(drawing, table, rules);
    draw_bodies(drawing, table, rules);
    return drawing.view();
}

}  // namespace

CellView draw_cell(const Table& table, const RuleSet& rules, const Subckt& schematic, const std::string& kind)
{
    if (kind != "logic" && !schematic.devices.empty())
        throw Error::at_line(schematic.path, schematic.devices.front().line, "a " + kind + " cell has no devices");
    CellView view = kind == "logic" ? draw_logic(table, rules, schematic)
                    : kind == "tap" ? draw_tap(table, rules, schematic)
                                    : draw_fill(table, rules, schematic);
    order_pins(view, schematic);
    return view;
}

}  // namespace ixtrak::cellgen
