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
