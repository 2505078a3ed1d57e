#include "ixtrak/geom/shapes.hpp"

#include <algorithm>
#include <utility>

#include "ixtrak/geom/error.hpp"

namespace ixtrak::geom {

namespace {

bool on_grid(Coord value)
{
    return value % grid_nm == 0;
}

std::string rect_text(const Rect& rect)
{
    return "(" + format_um(rect.x0) + ", " + format_um(rect.y0) + ")-(" + format_um(rect.x1) + ", "
           + format_um(rect.y1) + ") um";
}

}  // namespace

Rect Rect::make(Coord x0, Coord y0, Coord x1, Coord y1)
{
    const Rect rect{std::min(x0, x1), std::min(y0, y1), std::max(x0, x1), std::max(y0, y1)};

    for (const Coord value : {rect.x0, rect.y0, rect.x1, rect.y1}) {
        if (!on_grid(value)) {
            throw Error("rect " + rect_text(rect) + ": " + std::to_string(value) + " nm is off the "
                        + std::to_string(grid_nm) + " nm grid");
        }
    }
    if (rect.width() == 0 || rect.height() == 0) {
        throw Error("rect " + rect_text(rect) + " has no area");
    }
    return rect;
}

bool operator==(const Rect& left, const Rect& right)
{
    return left.x0 == right.x0 && left.y0 == right.y0 && left.x1 == right.x1 && left.y1 == right.y1;
}

bool operator!=(const Rect& left, const Rect& right)
{
    return !(left == right);
}

bool operator==(const Label& left, const Label& right)
{
    return left.text == right.text && left.x == right.x && left.y == right.y;
}

bool operator!=(const Label& left, const Label& right)
{
    return !(left == right);
}

Cell::Cell(std::string name) : name_(std::move(name))
{
    if (name_.empty()) {
        throw Error("cell name is empty");
    }
}

const std::string& Cell::name() const
{
    return name_;
}

void Cell::add(const std::string& layer, const Rect& rect)
{
    // aggregate-built rects skip the factory, so they are checked again here
    const Rect checked = [&] {
        try {
            return Rect::make(rect.x0, rect.y0, rect.x1, rect.y1);
        } catch (const Error& error) {
            throw Error("cell '" + name_ + "' layer '" + layer + "': " + error.what());
        }
    }();
    shapes_on(layer).rects.push_back(checked);
}

void Cell::add(const std::string& layer, const Label& label)
{
    if (label.text.empty()) {
        throw Error("cell '" + name_ + "' layer '" + layer + "': label text is empty");
    }
    if (!on_grid(label.x) || !on_grid(label.y)) {
        throw Error("cell '" + name_ + "' layer '" + layer + "': label '" + label.text + "' at ("
                    + std::to_string(label.x) + ", " + std::to_string(label.y) + ") nm is off the "
                    + std::to_string(grid_nm) + " nm grid");
    }
    shapes_on(layer).labels.push_back(label);
}

const std::vector<std::string>& Cell::layers() const
{
    return layers_;
}

const std::vector<Rect>& Cell::rects(const std::string& layer) const
{
    static const std::vector<Rect> none;
    const auto found = shapes_.find(layer);
    return found == shapes_.end() ? none : found->second.rects;
}

const std::vector<Label>& Cell::labels(const std::string& layer) const
{
    static const std::vector<Label> none;
    const auto found = shapes_.find(layer);
    return found == shapes_.end() ? none : found->second.labels;
}

Cell::LayerShapes& Cell::shapes_on(const std::string& layer)
{
    if (layer.empty()) {
        throw Error("cell '" + name_ + "': layer name is empty");
    }
    const auto [found, inserted] = shapes_.try_emplace(layer);
    if (inserted) {
        layers_.push_back(layer);
    }
    return found->second;
}

}  // namespace ixtrak::geom
