#include "ixtrak/geom/mag_writer.hpp"

#include <algorithm>
#include <cstdlib>
#include <set>
#include <sstream>

#include "ixtrak/geom/error.hpp"
#include "ixtrak/geom/region.hpp"

namespace ixtrak::geom {

namespace {

// 2000-01-01, as in the GDS writer
constexpr long timestamp = 946684800;

const std::set<std::string> drawn_layers = {
    "diff.drawing",  "tap.drawing",  "poly.drawing", "licon1.drawing", "li1.drawing",
    "mcon.drawing",  "met1.drawing", "nwell.drawing", "nsdm.drawing",  "psdm.drawing",
    "npc.drawing",   "hvtp.drawing", "areaid.standardc", "prBoundary.boundary",
};

// label purpose, pin purpose and the Magic type that carries the label
struct LabelLayer {
    std::string label;
    std::string pin;
    std::string type;
};

const std::vector<LabelLayer> label_layers = {
    {"li1.label", "li1.pin", "locali"},
    {"met1.label", "met1.pin", "metal1"},
    {"nwell.label", "nwell.pin", "nwell"},
    {"pwell.label", "pwell.pin", "pwell"},
};

// mask hints: drawn layers that Magic grows back from its own types
const std::vector<std::pair<std::string, std::string>> hint_layers = {
    {"NSDM", "nsdm.drawing"},
    {"PSDM", "psdm.drawing"},
    {"NPC", "npc.drawing"},
    {"HVTP", "hvtp.drawing"},
    {"STDCELL", "areaid.standardc"},
};

std::string place(const Rect& rect)
{
    return "(" + format_um(rect.x0) + ", " + format_um(rect.y0) + ")-(" + format_um(rect.x1) + ", "
           + format_um(rect.y1) + ") um";
}

Coord internal(Coord nm)
{
    return nm / grid_nm;
}

std::string units(const Rect& rect)
{
    return std::to_string(internal(rect.x0)) + " " + std::to_string(internal(rect.y0)) + " "
           + std::to_string(internal(rect.x1)) + " " + std::to_string(internal(rect.y1));
}

class MagCell {
public:
    MagCell(const Cell& cell) : cell_(cell) {}

    Region layer(const std::string& name) const { return layer_region(cell_, name); }

    void refuse(const std::string& what, const Region& shapes) const
    {
        if (!shapes.empty())
            throw Error("cell '" + cell_.name() + "': " + what + " at " + place(shapes.rectangles().front()));
    }

private:
    const Cell& cell_;
};

}  // namespace

std::string mag_text(const Cell& cell, const std::vector<MagPort>& ports,
                     const std::vector<std::pair<std::string, std::string>>& properties)
{
    for (const std::string& layer : cell.layers()) {
        const bool labels = std::any_of(label_layers.begin(), label_layers.end(), [&](const LabelLayer& entry) {
            return entry.label == layer || entry.pin == layer;
        });
        if (!labels && drawn_layers.count(layer) == 0)
            throw Error("cell '" + cell.name() + "': layer " + layer + " has no Magic type in this writer");
    }
    const MagCell mag(cell);

    const Region diff = mag.layer("diff.drawing");
    const Region tap = mag.layer("tap.drawing");
    const Region poly = mag.layer("poly.drawing");
    const Region licon = mag.layer("licon1.drawing");
    const Region li = mag.layer("li1.drawing");
    const Region mcon = mag.layer("mcon.drawing");
    const Region met1 = mag.layer("met1.drawing");
    const Region nsdm = mag.layer("nsdm.drawing");
    const Region psdm = mag.layer("psdm.drawing");
    const Region standard_cell = mag.layer("areaid.standardc");
    const Region active = diff | tap;

    // shapes that no type expresses
    mag.refuse("diffusion without an implant", active - (nsdm | psdm));
    mag.refuse("diffusion under both implants", active & nsdm & psdm);
    mag.refuse("diff over tap", diff & tap);
    mag.refuse("poly over tap", poly & tap);
    mag.refuse("licon on a gate", licon & diff & poly);
    mag.refuse("licon on no diffusion or poly", licon - active - poly);
    mag.refuse("licon outside li1", licon - li);
    mag.refuse("mcon outside li1", mcon - li);
    mag.refuse("mcon outside met1", mcon - met1);
    mag.refuse("licon under mcon", licon & mcon);

    // derived types, in Magic's order
    const Region gate = diff & poly;
    const Region diff_contact = licon & diff;
    const Region tap_contact = licon & tap;
    const std::vector<std::pair<std::string, Region>> types = {
        {"nwell", mag.layer("nwell.drawing")},
        {"scnmos", gate & nsdm & standard_cell},
        {"scpmos", gate & psdm & standard_cell},
        {"nmos", (gate & nsdm) - standard_cell},
        {"pmos", (gate & psdm) - standard_cell},
        {"ndiff", (diff & nsdm) - poly - licon},
        {"pdiff", (diff & psdm) - poly - licon},
        {"ndiffc", diff_contact & nsdm},
        {"pdiffc", diff_contact & psdm},
        {"psubdiff", (tap & psdm) - licon},
        {"nsubdiff", (tap & nsdm) - licon},
        {"psubdiffcont", tap_contact & psdm},
        {"nsubdiffcont", tap_contact & nsdm},
        {"poly", poly - diff - licon},
        {"polycont", licon & poly},
        {"locali", li - licon - mcon},
        {"viali", mcon},
        {"metal1", met1 - mcon},
    };

    std::ostringstream out;
    out << "magic\n"
        << "tech sky130A\n"
        << "magscale 1 2\n"
        << "timestamp " << timestamp << "\n";
    for (const auto& [type, region] : types) {
        if (region.empty())
            continue;
        out << "<< " << type << " >>\n";
        for (const Rect& rect : region.rectangles())
            out << "rect " << units(rect) << "\n";
    }

    // labels on their pin shapes, numbered ports
    std::ostringstream labels;
    for (const LabelLayer& entry : label_layers) {
        const auto& pins = cell.rects(entry.pin);
        const auto& texts = cell.labels(entry.label);

        // a label goes to the shape centred on it (within half a grid step), else to a shape
        // that holds it and has no label yet, because a bus's centre can lie on a drain
        // column of the same pin
        const auto holds = [](const Rect& rect, const Label& label) {
            return rect.x0 <= label.x && label.x <= rect.x1 && rect.y0 <= label.y && label.y <= rect.y1;
        };
        const auto centred = [](const Rect& rect, const Label& label) {
            return std::abs(2 * label.x - rect.x0 - rect.x1) <= grid_nm &&
                   std::abs(2 * label.y - rect.y0 - rect.y1) <= grid_nm;
        };
        std::vector<bool> labelled(pins.size(), false);
        std::vector<std::size_t> owner(texts.size(), pins.size());
        for (std::size_t index = 0; index < texts.size(); ++index)
            for (std::size_t shape = 0; shape < pins.size(); ++shape)
                if (!labelled[shape] && centred(pins[shape], texts[index])) {
                    owner[index] = shape;
                    labelled[shape] = true;
                    break;
                }
        for (std::size_t index = 0; index < texts.size(); ++index) {
            if (owner[index] != pins.size())
                continue;
            for (std::size_t shape = 0; shape < pins.size() && owner[index] == pins.size(); ++shape)
                if (!labelled[shape] && holds(pins[shape], texts[index]))
                    owner[index] = shape;
            for (std::size_t shape = 0; shape < pins.size() && owner[index] == pins.size(); ++shape)
                if (holds(pins[shape], texts[index]))
                    owner[index] = shape;
            if (owner[index] != pins.size())
                labelled[owner[index]] = true;
        }

        for (std::size_t index = 0; index < texts.size(); ++index) {
            const Label& label = texts[index];
            if (owner[index] == pins.size())
                throw Error("cell '" + cell.name() + "': label " + label.text + " on " + entry.label
                            + " lies on no " + entry.pin + " shape");
            const auto pin = pins.begin() + static_cast<std::ptrdiff_t>(owner[index]);
            labels << "flabel " << entry.type << " s " << units(*pin) << " 0 FreeSans 160 0 0 0 " << label.text
                   << "\n";
            const auto port = std::find_if(ports.begin(), ports.end(),
                                           [&](const MagPort& candidate) { return candidate.name == label.text; });
            if (port != ports.end())
                labels << "port " << (port - ports.begin()) + 1 << " nsew " << port->use << " " << port->direction
                       << "\n";
        }
        for (std::size_t index = 0; index < pins.size(); ++index)
            if (!labelled[index])
                throw Error("cell '" + cell.name() + "': " + entry.pin + " shape at " + place(pins[index])
                            + " carries no label");
        if (!cell.polygons(entry.pin).empty())
            throw Error("cell '" + cell.name() + "': " + entry.pin + " holds polygons, which carry no label here");
    }
    if (!labels.str().empty())
        out << "<< labels >>\n" << labels.str();

    // properties: abutment box, mask hints, then the caller's
    out << "<< properties >>\n";
    const Region boundary = mag.layer("prBoundary.boundary");
    if (!boundary.empty()) {
        if (boundary.rectangles().size() != 1)
            throw Error("cell '" + cell.name() + "': prBoundary is not one rectangle");
        out << "string FIXED_BBOX " << units(boundary.bounds()) << "\n";
    }
    for (const auto& [hint, layer] : hint_layers) {
        const Region region = mag.layer(layer);
        if (region.empty())
            continue;
        out << "string MASKHINTS_" << hint;
        for (const Rect& rect : region.rectangles())
            out << " " << units(rect);
        out << "\n";
    }
    for (const auto& [key, value] : properties)
        out << "string " << key << " " << value << "\n";
    out << "<< end >>\n";
    return out.str();
}

}  // namespace ixtrak::geom
