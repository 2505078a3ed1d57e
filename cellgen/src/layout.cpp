#include "ixtrak/cellgen/layout.hpp"

#include <algorithm>
#include <set>

#include "ixtrak/geom/error.hpp"

namespace ixtrak::cellgen {

namespace {

using geom::Error;
using geom::Label;
using geom::Rect;

const std::string nfet_model = "sky130_fd_pr__nfet_01v8";
const std::string pfet_model = "sky130_fd_pr__pfet_01v8";

struct Span {
    Coord low;
    Coord high;
};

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

// implants of a logic cell or filler, full width and past the top and bottom edges
void draw_implants(Drawing& drawing, const Table& table)
{
    const auto& t = table.shape;
    const Coord width = drawing.view().width;
    drawing.rect("nsdm", 0, -t.implant_overhang, width, t.well_edge);
    drawing.rect("psdm", 0, t.well_edge, width, t.height + t.implant_overhang);
}

// body ports of cells without ties, labelled on the substrate and the well
void draw_bodies(Drawing& drawing, const Table& table)
{
    const auto& t = table.shape;
    const auto& r = table.rules;
    const Coord x = t.column_x(0);
    const Coord half = r.mcon_size / 2;
    const Coord width = drawing.view().width;

    drawing.rect("pwell_pin", x - half, 0, x + half, r.mcon_size);
    drawing.label("pwell_label", table.pwell_body, x, half);
    drawing.rect("nwell_pin", x - half, t.height - r.mcon_size, x + half, t.height);
    drawing.label("nwell_label", table.nwell_body, x, t.height - half);

    auto& pins = drawing.view().pins;
    pins.push_back({table.pwell_body, "INOUT", "GROUND", "pwell", {Rect::make(x - half, 0, x + half, r.mcon_size)}});
    pins.push_back({table.nwell_body, "INOUT", "POWER", "nwell",
                    {Rect::make(-t.well_overhang, t.well_edge, width + t.well_overhang, t.height + t.well_overhang)}});
}

// as many contacts as fit in [low, high], centred on the grid
std::vector<Coord> contact_rows(const Rules& r, Span span)
{
    std::vector<Coord> rows;
    if (span.high - span.low < r.licon_size)
        return rows;
    const Coord pitch = r.licon_size + r.licon_space;
    const auto count = (span.high - span.low - r.licon_size) / pitch + 1;
    const Coord used = count * r.licon_size + (count - 1) * r.licon_space;
    Coord start = span.low + (span.high - span.low - used) / 2;
    start -= start % geom::grid_nm;
    for (Coord i = 0; i < count; ++i)
        rows.push_back(start + i * pitch);
    return rows;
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
        if (device->length != table.rules.gate_length)
            fail(*device, "L must equal the template's gate length");
        if (device->fingers != 2)
            fail(*device, "nf must be 2: wider stages are not drawn yet");
        if (device->width % (device->fingers * geom::grid_nm) != 0)
            fail(*device, "W/nf is off the 0.005 um grid");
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

CellView draw_logic(const Table& table, const Subckt& schematic)
{
    const auto& t = table.shape;
    const auto& r = table.rules;
    const Stage stage = find_stage(table, schematic);
    const int fingers = stage.nfet->fingers;
    const Coord nfinger = stage.nfet->width / fingers;
    const Coord pfinger = stage.pfet->width / fingers;
    const Coord width = (fingers + 1) * t.site_width;
    const Coord half = r.licon_size / 2;

    const Coord ndiff_top = t.ndiff_bottom + nfinger;
    const Coord pdiff_bottom = t.pdiff_top - pfinger;
    if (ndiff_top > t.ndiff_top)
        throw Error::at_line(schematic.path, stage.nfet->line, "nfet finger is wider than the n diffusion band");
    if (pdiff_bottom < t.pdiff_bottom)
        throw Error::at_line(schematic.path, stage.pfet->line, "pfet finger is wider than the p diffusion band");

    Drawing drawing(table, schematic.name, width);
    draw_frame(drawing, table);
    draw_implants(drawing, table);
    draw_bodies(drawing, table);

    // contact columns, end sources moved inward
    std::vector<Coord> columns;
    for (int i = 0; i <= fingers; ++i)
        columns.push_back(t.column_x(i));
    columns.front() += t.end_shift;
    columns.back() -= t.end_shift;

    // diffusion
    const Coord diff_left = columns.front() - half - r.diff_licon_enclosure;
    const Coord diff_right = columns.back() + half + r.diff_licon_enclosure;
    drawing.rect("diff", diff_left, t.ndiff_bottom, diff_right, ndiff_top);
    drawing.rect("diff", diff_left, pdiff_bottom, diff_right, t.pdiff_top);

    // gates and the gate strip, contacted in the input column
    const Coord gate_half = r.gate_length / 2;
    for (int g = 1; g <= fingers; ++g)
        drawing.rect("poly", g * t.site_width - gate_half, t.poly_margin, g * t.site_width + gate_half,
                     t.height - t.poly_margin);
    const Coord input_x = t.column_x(0);
    drawing.rect("poly", input_x - half - r.poly_licon_enclosure, t.poly_contact_bottom - r.poly_licon_enclosure_end,
                 fingers * t.site_width + gate_half, t.poly_contact_top + r.poly_licon_enclosure_end);
    drawing.rect("licon", input_x - half, t.poly_contact_bottom, input_x + half, t.poly_contact_top);
    drawing.rect("npc", 0, t.npc_bottom, input_x + half + r.npc_licon_enclosure, t.npc_top);

    // input pin
    const std::string& input = stage.nfet->gate;
    const Rect input_pin = Rect::make(input_x - half, t.track_y(t.input_track_low) - half, input_x + half,
                                      t.track_y(t.input_track_high) + half);
    drawing.rect("li", input_pin.x0, input_pin.y0, input_pin.x1, input_pin.y1);
    drawing.rect("li_pin", input_pin.x0, input_pin.y0, input_pin.x1, input_pin.y1);
    drawing.label("li_label", input, input_x, t.track_y((t.input_track_low + t.input_track_high) / 2));

    // output pin on the drain column
    const std::string& output = stage.nfet->drain;
    const Coord output_x = t.column_x(1);
    const Rect output_pin = Rect::make(output_x - half, t.track_y(t.output_track_low) - half, output_x + half,
                                       t.track_y(t.output_track_high) + half);
    drawing.rect("li", output_pin.x0, output_pin.y0, output_pin.x1, output_pin.y1);
    drawing.rect("li_pin", output_pin.x0, output_pin.y0, output_pin.x1, output_pin.y1);
    drawing.label("li_label", output, output_x, t.track_y((t.output_track_low + t.output_track_high) / 2));

    // s/d contacts and straps
    const Coord end = r.diff_licon_enclosure_end;
    const Coord strap_end = r.li_licon_enclosure_end;
    for (int i = 0; i <= fingers; ++i) {
        const Coord x = columns[i];
        Span n{t.ndiff_bottom + end, ndiff_top - end};
        Span p{pdiff_bottom + end, t.pdiff_top - end};
        const bool drain = i % 2 == 1;
        if (drain) {
            n.low = std::max(n.low, output_pin.y0 + strap_end);
            p.high = std::min(p.high, output_pin.y1 - strap_end);
        } else if (i == 0) {
            n.high = std::min(n.high, input_pin.y0 - r.li_space - strap_end);
            p.low = std::max(p.low, input_pin.y1 + r.li_space + strap_end);
        }
        const auto nrows = contact_rows(r, n);
        const auto prows = contact_rows(r, p);
        if (nrows.empty() || prows.empty())
            throw Error::at_line(schematic.path, stage.nfet->line,
                                 "no room for a contact in column " + std::to_string(i));
        for (const Coord y : nrows)
            drawing.rect("licon", x - half, y, x + half, y + r.licon_size);
        for (const Coord y : prows)
            drawing.rect("licon", x - half, y, x + half, y + r.licon_size);
        if (drain)
            continue;

        // source straps to the rails
        const Coord mcon_half = r.mcon_size / 2;
        drawing.li_obstruction(x - half, r.li_edge_margin, x + half, nrows.back() + r.licon_size + strap_end);
        drawing.rect("mcon", x - mcon_half, t.track_y(0) - mcon_half, x + mcon_half, t.track_y(0) + mcon_half);
        drawing.li_obstruction(x - half, prows.front() - strap_end, x + half, t.height - r.li_edge_margin);
        const Coord top = t.track_y(t.track_count() - 1);
        drawing.rect("mcon", x - mcon_half, top - mcon_half, x + mcon_half, top + mcon_half);
    }

    auto& view = drawing.view();
    view.pins.push_back({input, "INPUT", "SIGNAL", "li1", {input_pin}});
    view.pins.push_back({output, "OUTPUT", "SIGNAL", "li1", {output_pin}});
    view.logic.push_back({output, "~" + input});
    return view;
}

CellView draw_tap(const Table& table, const Subckt& schematic)
{
    const auto& t = table.shape;
    const auto& r = table.rules;
    Drawing drawing(table, schematic.name, t.site_width);
    drawing.view().lef_class = "CORE WELLTAP";
    draw_frame(drawing, table);

    const Coord x = t.column_x(0);
    const Coord half = r.licon_size / 2;
    const Coord mcon_half = r.mcon_size / 2;
    const Coord width = t.site_width;

    // p tap under the ground rail, n tap under the power rail; each has its own implant
    // and keeps a band of the logic cells' implant along the edge, so that rows sharing
    // a rail see one implant across it
    const Coord tap_low = t.implant_overhang + r.implant_tap_enclosure;
    const Coord tap_high = tap_low + r.tap_length;
    const Coord contact = (tap_low + tap_high) / 2 - half;
    const Coord implant_high = tap_high + r.implant_tap_enclosure;
    if (t.height - implant_high <= t.well_edge || implant_high >= t.well_edge)
        throw Error::in_file(table.path, "the tap implants reach the well edge");

    drawing.rect("nsdm", 0, -t.implant_overhang, width, t.implant_overhang);
    drawing.rect("psdm", 0, t.implant_overhang, width, implant_high);
    drawing.rect("tap", x - half, tap_low, x + half, tap_high);
    drawing.rect("licon", x - half, contact, x + half, contact + r.licon_size);
    drawing.li_obstruction(x - half, r.li_edge_margin, x + half, contact + r.licon_size + r.li_licon_enclosure_end);
    drawing.rect("mcon", x - mcon_half, t.track_y(0) - mcon_half, x + mcon_half, t.track_y(0) + mcon_half);

    const Coord h = t.height;
    const Coord top = t.track_y(t.track_count() - 1);
    drawing.rect("psdm", 0, h - t.implant_overhang, width, h + t.implant_overhang);
    drawing.rect("nsdm", 0, h - implant_high, width, h - t.implant_overhang);
    drawing.rect("tap", x - half, h - tap_high, x + half, h - tap_low);
    drawing.rect("licon", x - half, h - contact - r.licon_size, x + half, h - contact);
    drawing.li_obstruction(x - half, h - contact - r.licon_size - r.li_licon_enclosure_end, x + half,
                           h - r.li_edge_margin);
    drawing.rect("mcon", x - mcon_half, top - mcon_half, x + mcon_half, top + mcon_half);
    return drawing.view();
}

CellView draw_fill(const Table& table, const Subckt& schematic)
{
    Drawing drawing(table, schematic.name, table.shape.site_width);
    drawing.view().lef_class = "CORE SPACER";
    draw_frame(drawing, table);
    draw_implants(drawing, table);
    draw_bodies(drawing, table);
    return drawing.view();
}

}  // namespace

CellView draw_cell(const Table& table, const Subckt& schematic, const std::string& kind)
{
    if (kind != "logic" && !schematic.devices.empty())
        throw Error::at_line(schematic.path, schematic.devices.front().line, "a " + kind + " cell has no devices");
    CellView view = kind == "logic" ? draw_logic(table, schematic)
                    : kind == "tap" ? draw_tap(table, schematic)
                                    : draw_fill(table, schematic);
    order_pins(view, schematic);
    return view;
}

}  // namespace ixtrak::cellgen
