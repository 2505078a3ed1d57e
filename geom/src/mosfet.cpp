#include "ixtrak/geom/mosfet.hpp"

#include <algorithm>

#include "ixtrak/geom/error.hpp"

namespace ixtrak::geom {

namespace {

Coord ceil_to_grid(Coord value)
{
    const Coord rest = value % grid_nm;
    if (rest == 0)
        return value;
    return value > 0 ? value - rest + grid_nm : value - rest;
}

[[noreturn]] void refuse(const std::string& rule, const std::string& text)
{
    throw Error("folded mosfet: " + text + " (" + rule + ")");
}

void at_least(const std::string& rule, const std::string& what, Coord value, Coord limit)
{
    if (value < limit)
        refuse(rule, what + " is " + format_um(value) + ", below " + format_um(limit));
}

// as many contacts as fit in the span, centred and snapped down to the grid
std::vector<Rect> contact_column(Coord x, Span span, Coord size, Coord space)
{
    std::vector<Rect> contacts;
    if (span.high - span.low < size)
        return contacts;
    const Coord pitch = size + space;
    const Coord count = (span.high - span.low - size) / pitch + 1;
    const Coord used = count * size + (count - 1) * space;
    Coord start = span.low + (span.high - span.low - used) / 2;
    start -= start % grid_nm;
    for (Coord row = 0; row < count; ++row)
        contacts.push_back(Rect::make(x - size / 2, start + row * pitch, x + size / 2, start + row * pitch + size));
    return contacts;
}

}  // namespace

FoldedMosfetShapes fold(const FoldedMosfet& device, const RuleSet& rules)
{
    const Coord contact = rules.at("licon.1");
    const Coord contact_space = rules.at("licon.2");
    const Coord side_enclosure = rules.at("licon.5a");
    const Coord end_enclosure = rules.at("licon.5c");
    const Coord strip_enclosure = rules.at("licon.8");
    const Coord strip_end_enclosure = rules.at("licon.8a");
    const Coord contact_to_gate = rules.at("licon.11");
    const Coord gate_contact_to_diffusion = rules.at("licon.14");
    const Coord poly_to_diffusion = rules.at("poly.4");
    const Coord diffusion_extension = rules.at("poly.7");
    const Coord endcap = rules.at("poly.8");
    const Coord half = contact / 2;
    const int fingers = device.fingers;

    // sizes
    if (fingers < 1)
        throw Error("folded mosfet: " + std::to_string(fingers) + " fingers");
    if (device.width % (fingers * grid_nm) != 0)
        throw Error("folded mosfet: W " + format_um(device.width) + " over " + std::to_string(fingers)
                    + " fingers is off the grid");
    const Coord finger = device.width / fingers;
    at_least("difftap.2", "finger width", finger, rules.at("difftap.2"));
    at_least("poly.1a", "gate length", device.length, rules.at("poly.1a"));
    at_least("poly.2", "space between gates", device.pitch - device.length, rules.at("poly.2"));
    if (device.length % (2 * grid_nm) != 0 || contact % (2 * grid_nm) != 0 || device.pitch % (2 * grid_nm) != 0)
        throw Error("folded mosfet: L, pitch and licon.1 must be even multiples of the grid");
    if (device.contact_limits.size() != 0 && device.contact_limits.size() != static_cast<std::size_t>(fingers) + 1)
        throw Error("folded mosfet: contact limits for " + std::to_string(device.contact_limits.size())
                    + " columns, not " + std::to_string(fingers + 1));
    if (device.gate_contact.high - device.gate_contact.low != contact)
        refuse("licon.1", "gate contact height is not " + format_um(contact));

    FoldedMosfetShapes shapes{};

    // columns; the end columns move inward until the diffusion keeps half the diffusion
    // spacing from the stage's edges
    const Coord last_column = device.first_column + fingers * device.pitch;
    const Span edges =
        device.edges.value_or(Span{device.first_column - device.pitch / 2, last_column + device.pitch / 2});
    const Coord margin = ceil_to_grid((rules.at("difftap.3") + 1) / 2);
    const auto inward = [&](Coord room) {
        return std::max<Coord>(0, ceil_to_grid(margin - (room - half - side_enclosure)));
    };
    const Coord first_shift = inward(device.first_column - edges.low);
    const Coord last_shift = inward(edges.high - last_column);
    for (int column = 0; column <= fingers; ++column)
        shapes.columns.push_back(device.first_column + column * device.pitch);
    shapes.columns.front() += first_shift;
    shapes.columns.back() -= last_shift;

    // diffusion
    const bool grows_up = device.gate_contact.low > device.outer_edge;
    const Coord inner_edge = grows_up ? device.outer_edge + finger : device.outer_edge - finger;
    const Coord diffusion_left = shapes.columns.front() - half - side_enclosure;
    const Coord diffusion_right = shapes.columns.back() + half + side_enclosure;
    shapes.diffusion = Rect::make(diffusion_left, device.outer_edge, diffusion_right, inner_edge);

    // gate strip and its contacts
    const Span strip{device.gate_contact.low - strip_end_enclosure, device.gate_contact.high + strip_end_enclosure};
    const Coord strip_gap = grows_up ? strip.low - inner_edge : inner_edge - strip.high;
    at_least("poly.4", "gate strip to diffusion", strip_gap, poly_to_diffusion);
    const Coord contact_gap =
        grows_up ? device.gate_contact.low - inner_edge : inner_edge - device.gate_contact.high;
    at_least("licon.14", "gate contact to diffusion", contact_gap, gate_contact_to_diffusion);
    at_least("poly.8", "gate end beyond the diffusion",
             grows_up ? device.outer_edge - device.poly_end : device.poly_end - device.outer_edge, endcap);

    // gates run from their outer end across the strip
    const Coord gate_half = device.length / 2;
    const Coord gate_far = grows_up ? strip.high : strip.low;
    for (int gate = 0; gate < fingers; ++gate) {
        const Coord x = device.first_column + gate * device.pitch + device.pitch / 2;
        shapes.gates.push_back(Rect::make(x - gate_half, device.poly_end, x + gate_half, gate_far));
    }

    // diffusion past the outer gates
    const Coord first_gate = shapes.gates.front().x0;
    const Coord last_gate = shapes.gates.back().x1;
    at_least("poly.7", "diffusion past the first gate", first_gate - diffusion_left, diffusion_extension);
    at_least("poly.7", "diffusion past the last gate", diffusion_right - last_gate, diffusion_extension);

    Coord strip_left = first_gate;
    Coord strip_right = last_gate;
    for (const int column : device.contacted_columns) {
        if (column < 0 || column > fingers)
            throw Error("folded mosfet: gate contact on column " + std::to_string(column) + " of "
                        + std::to_string(fingers + 1));
        const Coord x = device.first_column + column * device.pitch;
        shapes.gate_contacts.push_back(
            Rect::make(x - half, device.gate_contact.low, x + half, device.gate_contact.high));
        strip_left = std::min(strip_left, x - half - strip_enclosure);
        strip_right = std::max(strip_right, x + half + strip_enclosure);
    }
    shapes.strip = Rect::make(strip_left, strip.low, strip_right, strip.high);

    // poly along the strip from the nearest gate contact to each gate
    if (device.contact_reach) {
        if (shapes.gate_contacts.empty())
            throw Error("folded mosfet: no gate contact to measure the reach from");
        for (int gate = 0; gate < fingers; ++gate) {
            const Rect& poly = shapes.gates[gate];
            Coord nearest = -1;
            for (const Rect& licon : shapes.gate_contacts) {
                const Coord run = std::max<Coord>({0, poly.x0 - licon.x1, licon.x0 - poly.x1});
                if (nearest < 0 || run < nearest)
                    nearest = run;
            }
            if (nearest > *device.contact_reach)
                throw Error("folded mosfet: finger " + std::to_string(gate) + " lies " + format_um(nearest)
                            + " of poly from a gate contact, past " + format_um(*device.contact_reach));
        }
    }

    // source and drain contacts
    const Coord low = std::min(device.outer_edge, inner_edge) + end_enclosure;
    const Coord high = std::max(device.outer_edge, inner_edge) - end_enclosure;
    for (int column = 0; column <= fingers; ++column) {
        const Coord x = shapes.columns[column];
        const Coord left_gate = column > 0 ? shapes.gates[column - 1].x1 : x - device.pitch;
        const Coord right_gate = column < fingers ? shapes.gates[column].x0 : x + device.pitch;
        at_least("licon.11", "contact to gate in column " + std::to_string(column),
                 std::min(x - half - left_gate, right_gate - (x + half)), contact_to_gate);

        Span open{low, high};
        if (!device.contact_limits.empty()) {
            open.low = std::max(open.low, device.contact_limits[column].low);
            open.high = std::min(open.high, device.contact_limits[column].high);
        }
        auto column_contacts = contact_column(x, open, contact, contact_space);
        if (column_contacts.empty())
            throw Error("folded mosfet: no room for a contact in column " + std::to_string(column));
        shapes.contacts.push_back(std::move(column_contacts));
    }
    return shapes;
}

}  // namespace ixtrak::geom
