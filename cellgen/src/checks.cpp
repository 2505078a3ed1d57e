#include "ixtrak/cellgen/checks.hpp"

#include <algorithm>
#include <cmath>

namespace ixtrak::cellgen {

namespace {

using geom::Rect;

std::string where(const std::string& cell, const std::string& pin, const Rect& rect)
{
    return cell + " " + pin + " (" + geom::format_um(rect.x0) + " " + geom::format_um(rect.y0) + " " +
           geom::format_um(rect.x1) + " " + geom::format_um(rect.y1) + ")";
}

bool overlaps(const Rect& a, const Rect& b)
{
    return a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1;
}

double distance(const Rect& a, const Rect& b)
{
    const double dx = static_cast<double>(std::max<Coord>({0, b.x0 - a.x1, a.x0 - b.x1}));
    const double dy = static_cast<double>(std::max<Coord>({0, b.y0 - a.y1, a.y0 - b.y1}));
    return std::hypot(dx, dy);
}

}  // namespace

std::vector<std::string> pin_problems(const Table& table, const geom::RuleSet& rules, const CellView& view)
{
    const auto& t = table.shape;
    const Coord pin_width = rules.at("li.1");
    const Coord half = pin_width / 2;
    std::vector<std::string> problems;
    for (const auto& pin : view.pins) {
        if (pin.lef_layer != "li1")
            continue;
        if (pin.rects.empty())
            problems.push_back(view.layout.name() + " " + pin.name + ": no rectangle");
        for (const auto& rect : pin.rects) {
            const std::string name = where(view.layout.name(), pin.name, rect);

            // a rectangle along a horizontal track runs from one crossing to another
            if (rect.height() == pin_width && rect.width() > pin_width) {
                if (pin.direction == "INPUT")
                    problems.push_back(name + ": an input runs along a horizontal track");
                if ((rect.y0 + half - t.track_offset) % t.track_pitch != 0)
                    problems.push_back(name + ": centre is off the horizontal tracks");
                if ((rect.x0 + half - t.column_offset) % t.site_width != 0 ||
                    (rect.x1 - half - t.column_offset) % t.site_width != 0)
                    problems.push_back(name + ": ends are not half a pin width past a vertical track");
                continue;
            }

            const Coord centre_x = (rect.x0 + rect.x1) / 2;
            const Coord low = rect.y0 + half - t.track_offset;
            const Coord high = rect.y1 - half - t.track_offset;
            if (rect.width() != pin_width)
                problems.push_back(name + ": width is not " + geom::format_um(pin_width));
            if ((centre_x - t.column_offset) % t.site_width != 0)
                problems.push_back(name + ": centre is off the vertical tracks");
            if (low % t.track_pitch != 0 || high % t.track_pitch != 0 || high < low) {
                problems.push_back(name + ": ends are not half a pin width past a horizontal track");
                continue;
            }
            const Coord tracks = (high - low) / t.track_pitch + 1;
            if (tracks % 2 == 0)
                problems.push_back(name + ": spans an even number of tracks");
            if (pin.direction == "INPUT" && tracks < 3)
                problems.push_back(name + ": an input spans fewer than three tracks");
        }
    }
    return problems;
}

std::vector<std::string> extension_problems(const geom::RuleSet& rules, const CellView& view)
{
    const Coord space = rules.at("li.3");
    std::vector<std::string> problems;
    for (const auto& pin : view.pins) {
        // li1 of the other nets
        std::vector<Rect> foreign = view.li_obstructions;
        for (const auto& other : view.pins) {
            if (other.name == pin.name || other.lef_layer != "li1")
                continue;
            foreign.insert(foreign.end(), other.rects.begin(), other.rects.end());
            foreign.insert(foreign.end(), other.extensions.begin(), other.extensions.end());
        }

        for (const auto& extension : pin.extensions) {
            const std::string name = where(view.layout.name(), pin.name, extension);

            // against a strip: one whole side of the extension lies on a side of the strip
            const auto against = [&](const Rect& strip) {
                const bool below_or_above = extension.y1 == strip.y0 || extension.y0 == strip.y1;
                const bool beside = extension.x1 == strip.x0 || extension.x0 == strip.x1;
                return (below_or_above && strip.x0 <= extension.x0 && extension.x1 <= strip.x1) ||
                       (beside && strip.y0 <= extension.y0 && extension.y1 <= strip.y1);
            };
            const auto joins = [&](const Rect& strip) {
                return extension.x0 <= strip.x1 && strip.x0 <= extension.x1 && extension.y0 <= strip.y1 &&
                       strip.y0 <= extension.y1;
            };
            if (pin.direction == "INPUT") {
                if (std::none_of(pin.rects.begin(), pin.rects.end(), joins))
                    problems.push_back(name + ": joins none of the pin's strips");
            } else if (std::none_of(pin.rects.begin(), pin.rects.end(), against)) {
                problems.push_back(name + ": lies against no strip of the pin over its whole length");
            }

            for (const auto& rect : foreign) {
                const double gap = distance(extension, rect);
                if (gap < static_cast<double>(space))
                    problems.push_back(name + ": " + geom::format_um(static_cast<Coord>(std::floor(gap))) +
                                       " from li1 " + where("", "of another net", rect).substr(1));
            }
        }
    }
    return problems;
}

std::vector<std::string> implant_problems(const Table& table, const geom::RuleSet& rules, const CellView& view)
{
    const auto& layout = view.layout;
    const auto& licons = layout.rects(table.layer("licon"));
    const auto& polys = layout.rects(table.layer("poly"));
    const auto& implants = layout.rects(table.layer("psdm"));

    std::vector<std::string> problems;
    for (const auto& licon : licons) {
        if (std::none_of(polys.begin(), polys.end(), [&](const Rect& poly) { return overlaps(poly, licon); }))
            continue;
        if (implants.empty())
            problems.push_back(where(layout.name(), "poly contact", licon) + ": no psdm is drawn to check against");
        for (const auto& implant : implants) {
            const double gap = distance(licon, implant);
            if (gap < static_cast<double>(rules.at("licon.9")))
                problems.push_back(where(layout.name(), "poly contact", licon) + ": " +
                                   geom::format_um(static_cast<Coord>(std::floor(gap))) + " from psdm");
        }
    }
    return problems;
}

}  // namespace ixtrak::cellgen
