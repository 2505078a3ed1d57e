#include "ixtrak/geom/svg_writer.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <optional>
#include <regex>
#include <sstream>
#include <utility>

#include "ixtrak/geom/error.hpp"

namespace ixtrak::geom {

namespace {

// KLayout cuts custom patterns down to 32 by 32 bits
constexpr std::size_t max_stipple_size = 32;

struct Value {
    std::size_t line;
    std::string text;
};

struct PropertiesBlock {
    std::size_t line;
    std::optional<Value> name;
    std::optional<Value> fill_color;
    std::optional<Value> frame_color;
    std::optional<Value> dither_pattern;
};

struct PatternBlock {
    std::size_t line;
    bool rows_open;
    bool rows_closed;
    std::vector<std::string> rows;
    std::optional<Value> order;
};

struct ParsedStyles {
    std::map<std::string, LayerStyle> styles;
    std::vector<std::string> order;
    std::map<int, std::vector<std::string>> patterns;
};

class StyleParser {
public:
    explicit StyleParser(std::string path) : path_(std::move(path)) {}

    ParsedStyles parse(std::istream& in)
    {
        std::string raw;
        std::size_t line = 0;
        while (std::getline(in, raw)) {
            ++line;
            read_line(line, trim(raw));
        }
        if (in.bad())
            throw Error::at_line(path_, line + 1, "read failed");

        if (properties_)
            throw Error::at_line(path_, properties_->line, "<properties> block is not closed");
        if (pattern_)
            throw Error::at_line(path_, pattern_->line, "<custom-dither-pattern> block is not closed");
        if (line_style_)
            throw Error::at_line(path_, *line_style_, "<custom-line-style> block is not closed");
        if (parsed_.styles.empty())
            throw Error::in_file(path_, "no 'LAYER.PURPOSE - L/D' layer entries");
        return std::move(parsed_);
    }

private:
    static std::string trim(const std::string& text)
    {
        const auto first = text.find_first_not_of(" \t\r");
        if (first == std::string::npos)
            return {};
        const auto last = text.find_last_not_of(" \t\r");
        return text.substr(first, last - first + 1);
    }

    static bool mentions(const std::string& text, const std::string& tag)
    {
        return text.find("<" + tag) != std::string::npos || text.find("</" + tag) != std::string::npos;
    }

    // <TAG>inner</TAG>, or <TAG/> for an empty one
    std::string element(std::size_t line, const std::string& text, const std::string& tag) const
    {
        if (text == "<" + tag + "/>")
            return {};
        const std::string open = "<" + tag + ">";
        const std::string close = "</" + tag + ">";
        if (text.size() >= open.size() + close.size() && text.compare(0, open.size(), open) == 0
            && text.compare(text.size() - close.size(), close.size(), close) == 0) {
            std::string inner = text.substr(open.size(), text.size() - open.size() - close.size());
            if (inner.find_first_of("<>") == std::string::npos)
                return inner;
        }
        throw Error::at_line(path_, line, "malformed <" + tag + "> line: " + text);
    }

    void read_line(std::size_t line, const std::string& text)
    {
        // the line-oriented reading needs the block tags on lines of their own
        for (const char* tag : {"properties", "custom-dither-pattern", "custom-line-style"}) {
            const std::string name = tag;
            if (text == "<" + name + ">" || text == "</" + name + ">") {
                read_block_tag(line, text);
                return;
            }
            if (mentions(text, name))
                throw Error::at_line(path_, line, name + " tag not on a line of its own: " + text);
        }

        if (properties_)
            read_properties_line(line, text);
        else if (pattern_)
            read_pattern_line(line, text);
    }

    void read_block_tag(std::size_t line, const std::string& text)
    {
        const bool closing = text[1] == '/';
        const bool open = properties_ || pattern_ || line_style_;
        if (!closing && open)
            throw Error::at_line(path_, line, text + " inside the block opened on line " + std::to_string(open_line()));

        if (text == "<properties>") {
            properties_ = PropertiesBlock{line, {}, {}, {}, {}};
        } else if (text == "<custom-dither-pattern>") {
            pattern_ = PatternBlock{line, false, false, {}, std::nullopt};
        } else if (text == "<custom-line-style>") {
            line_style_ = line;
        } else if (text == "</properties>" && properties_) {
            close_properties();
        } else if (text == "</custom-dither-pattern>" && pattern_) {
            close_pattern(line);
        } else if (text == "</custom-line-style>" && line_style_) {
            line_style_.reset();
        } else {
            throw Error::at_line(path_, line, text + " without its open tag");
        }
    }

    std::size_t open_line() const
    {
        if (properties_)
            return properties_->line;
        if (pattern_)
            return pattern_->line;
        return *line_style_;
    }

    void keep(std::size_t line, std::optional<Value>& slot, const std::string& tag, std::string text)
    {
        if (slot)
            throw Error::at_line(path_, line,
                                 "second <" + tag + "> in the block (first on line " + std::to_string(slot->line) + ")");
        slot = Value{line, std::move(text)};
    }

    void read_properties_line(std::size_t line, const std::string& text)
    {
        static const std::regex color(R"(#[0-9A-Fa-f]{6})");
        static const std::regex pattern(R"([CI][0-9]{1,4})");

        if (mentions(text, "name")) {
            keep(line, properties_->name, "name", element(line, text, "name"));
        } else if (mentions(text, "fill-color") || mentions(text, "frame-color")) {
            const std::string tag = mentions(text, "fill-color") ? "fill-color" : "frame-color";
            std::string value = element(line, text, tag);
            if (!value.empty() && !std::regex_match(value, color))
                throw Error::at_line(path_, line, tag + " '" + value + "' does not read #rrggbb");
            std::transform(value.begin(), value.end(), value.begin(),
                           [](unsigned char character) { return static_cast<char>(std::tolower(character)); });
            keep(line, tag == "fill-color" ? properties_->fill_color : properties_->frame_color, tag, value);
        } else if (mentions(text, "dither-pattern")) {
            const std::string value = element(line, text, "dither-pattern");
            if (!std::regex_match(value, pattern))
                throw Error::at_line(path_, line, "dither-pattern '" + value + "' does not read C<n> or I<n>");
            keep(line, properties_->dither_pattern, "dither-pattern", value);
        }
    }

    void read_pattern_line(std::size_t line, const std::string& text)
    {
        PatternBlock& block = *pattern_;
        if (text == "<pattern>") {
            if (block.rows_open || block.rows_closed)
                throw Error::at_line(path_, line, "second <pattern> in the block");
            block.rows_open = true;
        } else if (text == "</pattern>") {
            if (!block.rows_open)
                throw Error::at_line(path_, line, "</pattern> without its open tag");
            if (block.rows.empty())
                throw Error::at_line(path_, line, "pattern has no rows");
            block.rows_open = false;
            block.rows_closed = true;
        } else if (mentions(text, "line")) {
            const std::string row = element(line, text, "line");
            if (!block.rows_open)
                throw Error::at_line(path_, line, "<line> outside <pattern>");
            if (row.empty() || row.size() > max_stipple_size || row.find_first_not_of("*.") != std::string::npos)
                throw Error::at_line(path_, line,
                                     "row '" + row + "' is not 1 to " + std::to_string(max_stipple_size)
                                         + " of '*' and '.'");
            if (block.rows.size() == max_stipple_size)
                throw Error::at_line(path_, line, "pattern of more than " + std::to_string(max_stipple_size) + " rows");
            if (!block.rows.empty() && row.size() != block.rows.front().size())
                throw Error::at_line(path_, line, "row '" + row + "' is not as wide as the first");
            block.rows.push_back(row);
        } else if (mentions(text, "order")) {
            static const std::regex number(R"([1-9][0-9]{0,3})");
            const std::string value = element(line, text, "order");
            if (!std::regex_match(value, number))
                throw Error::at_line(path_, line, "order '" + value + "' is not a number from 1 to 9999");
            keep(line, block.order, "order", value);
        } else if (mentions(text, "pattern")) {
            throw Error::at_line(path_, line, "pattern tag not on a line of its own: " + text);
        }
    }

    void close_properties()
    {
        const PropertiesBlock block = *properties_;
        properties_.reset();

        if (!block.name)
            throw Error::at_line(path_, block.line, "<properties> block has no <name>");

        // names without a purpose, such as "boundary - 235/0", are valid but not entries
        static const std::regex labelled(R"((.+) - [0-9]+/[0-9]+)");
        static const std::regex layer_purpose(R"([A-Za-z0-9_]+\.[A-Za-z0-9_]+)");
        std::smatch match;
        if (!std::regex_match(block.name->text, match, labelled))
            throw Error::at_line(path_, block.name->line, "name '" + block.name->text + "' does not read 'LABEL - L/D'");
        const std::string key = match[1];
        if (!std::regex_match(key, layer_purpose))
            return;

        const auto require = [&](const std::optional<Value>& value, const std::string& tag) {
            if (!value || value->text.empty())
                throw Error::at_line(path_, block.line, "block of " + key + " has no " + tag);
            return value->text;
        };
        LayerStyle style{require(block.fill_color, "fill-color"), require(block.frame_color, "frame-color"),
                         require(block.dither_pattern, "dither-pattern"), block.name->line};

        const auto [found, inserted] = parsed_.styles.emplace(key, style);
        if (!inserted)
            throw Error::at_line(path_, block.name->line,
                                 "layer '" + key + "' again (first on line " + std::to_string(found->second.line) + ")");
        parsed_.order.push_back(key);
    }

    void close_pattern(std::size_t line)
    {
        const PatternBlock block = *pattern_;
        pattern_.reset();

        if (!block.rows_closed)
            throw Error::at_line(path_, block.line, "<custom-dither-pattern> block has no closed <pattern>");
        if (!block.order)
            throw Error::at_line(path_, line, "<custom-dither-pattern> block has no <order>");
        const int order = std::stoi(block.order->text);
        if (!parsed_.patterns.emplace(order, block.rows).second)
            throw Error::at_line(path_, block.order->line, "second custom dither pattern of order " + block.order->text);
    }

    std::string path_;
    std::optional<PropertiesBlock> properties_;
    std::optional<PatternBlock> pattern_;
    std::optional<std::size_t> line_style_;
    ParsedStyles parsed_;
};

// picture numbers in hundredths of a pixel, written with two decimals and no locale
class Picture {
public:
    Picture(const SvgOptions& options, Coord left, Coord top) : options_(options), left_(left), top_(top) {}

    long long x(Coord nm) const { return hundredths(nm - left_); }
    long long y(Coord nm) const { return hundredths(top_ - nm); }

    long long hundredths(Coord nm) const { return round(static_cast<double>(nm) * options_.pixels_per_um / 10); }

    static long long round(double value)
    {
        if (!std::isfinite(value) || std::fabs(value) > 1e15)
            throw Error("picture coordinate out of range");
        return std::llround(value);
    }

    static std::string text(long long hundredths)
    {
        const bool negative = hundredths < 0;
        const unsigned long long magnitude =
            negative ? 0ULL - static_cast<unsigned long long>(hundredths) : static_cast<unsigned long long>(hundredths);
        const std::string fraction = std::to_string(magnitude % 100 + 100).substr(1);
        return (negative ? "-" : "") + std::to_string(magnitude / 100) + "." + fraction;
    }

    static std::string pixels(double value) { return text(round(value * 100)); }

private:
    const SvgOptions& options_;
    Coord left_;
    Coord top_;
};

std::string escaped(const std::string& text)
{
    std::string out;
    for (const char character : text) {
        switch (character) {
        case '&': out += "&amp;"; break;
        case '<': out += "&lt;"; break;
        case '>': out += "&gt;"; break;
        case '"': out += "&quot;"; break;
        default: out += character;
        }
    }
    return out;
}

struct Bounds {
    Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;
    bool empty = true;

    void add(Coord x, Coord y)
    {
        if (empty) {
            x0 = x1 = x;
            y0 = y1 = y;
            empty = false;
        }
        x0 = std::min(x0, x);
        y0 = std::min(y0, y);
        x1 = std::max(x1, x);
        y1 = std::max(y1, y);
    }
};

// one path of the set bits, as runs along each row
std::string stipple_path(const std::vector<std::string>& rows, double bit)
{
    std::string path;
    for (std::size_t row = 0; row < rows.size(); ++row) {
        const std::string& bits = rows[row];
        std::size_t start = 0;
        while ((start = bits.find('*', start)) != std::string::npos) {
            std::size_t end = bits.find('.', start);
            if (end == std::string::npos)
                end = bits.size();
            const std::string run = Picture::pixels(static_cast<double>(end - start) * bit);
            path += "M" + Picture::pixels(static_cast<double>(start) * bit) + " "
                    + Picture::pixels(static_cast<double>(row) * bit) + "h" + run + "v" + Picture::pixels(bit)
                    + "h-" + run + "z";
            start = end;
        }
    }
    return path;
}

}  // namespace

LayerStyles::LayerStyles(std::string source, std::map<std::string, LayerStyle> styles,
                         std::vector<std::string> order, std::map<int, std::vector<std::string>> patterns)
    : source_(std::move(source)), styles_(std::move(styles)), order_(std::move(order)), patterns_(std::move(patterns))
{
}

LayerStyles LayerStyles::load(const std::string& lyp_path)
{
    std::ifstream in(lyp_path);
    if (!in)
        throw Error::in_file(lyp_path, "cannot open layer properties file");
    ParsedStyles parsed = StyleParser(lyp_path).parse(in);
    return LayerStyles(lyp_path, std::move(parsed.styles), std::move(parsed.order), std::move(parsed.patterns));
}

const LayerStyle& LayerStyles::at(const std::string& name) const
{
    const auto found = styles_.find(name);
    if (found == styles_.end())
        throw Error("layer '" + name + "' is not in " + source_);
    return found->second;
}

bool LayerStyles::contains(const std::string& name) const
{
    return styles_.count(name) != 0;
}

std::vector<std::string> LayerStyles::stipple(const std::string& name) const
{
    const LayerStyle& style = at(name);
    const int number = std::stoi(style.dither_pattern.substr(1));

    // KLayout counts C<n> from zero and <order> from one
    if (style.dither_pattern[0] == 'C') {
        const auto found = patterns_.find(number + 1);
        if (found == patterns_.end())
            throw Error::at_line(source_, style.line,
                                 "layer '" + name + "' has dither pattern " + style.dither_pattern
                                     + ", but no custom pattern has order " + std::to_string(number + 1));
        return found->second;
    }
    if (number == 0)
        return {"*"};
    if (number == 1)
        return {"."};
    throw Error::at_line(source_, style.line,
                         "layer '" + name + "' has built-in dither pattern " + style.dither_pattern
                             + ", of which only I0 and I1 are known here");
}

const std::vector<std::string>& LayerStyles::order() const
{
    return order_;
}

const std::string& LayerStyles::source() const
{
    return source_;
}

std::string svg_text(const Cell& cell, const LayerStyles& styles, const SvgOptions& options)
{
    const std::string where = "cell '" + cell.name() + "': ";
    if (!(options.pixels_per_um > 0) || !(options.label_px > 0) || !(options.halo_px >= 0)
        || !(options.stipple_px > 0) || options.margin < 0)
        throw Error(where + "picture options out of range");

    // fills of the drawn layers
    std::map<std::string, std::vector<std::string>> stipples;
    for (const std::string& layer : cell.layers()) {
        if (!styles.contains(layer))
            throw Error(where + "layer '" + layer + "' is not in " + styles.source());
        const bool drawn = !cell.rects(layer).empty() || !cell.polygons(layer).empty();
        if (!drawn || options.outline_only.count(layer) != 0)
            continue;
        try {
            stipples.emplace(layer, styles.stipple(layer));
        } catch (const Error& error) {
            throw Error(where + error.what());
        }
    }

    Bounds bounds;
    for (const std::string& layer : cell.layers()) {
        for (const Rect& rect : cell.rects(layer)) {
            bounds.add(rect.x0, rect.y0);
            bounds.add(rect.x1, rect.y1);
        }
        for (const Polygon& polygon : cell.polygons(layer))
            for (const Point& point : polygon.points)
                bounds.add(point.x, point.y);
        for (const Label& label : cell.labels(layer))
            bounds.add(label.x, label.y);
    }
    if (bounds.empty)
        throw Error(where + "nothing to draw");

    const Picture picture(options, bounds.x0 - options.margin, bounds.y1 + options.margin);
    const std::string width = Picture::text(picture.x(bounds.x1 + options.margin));
    const std::string height = Picture::text(picture.y(bounds.y0 - options.margin));

    std::ostringstream out;
    out << "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"" << width << "\" height=\"" << height
        << "\" viewBox=\"0 0 " << width << " " << height << "\">\n";
    out << "<title>" << escaped(cell.name()) << "</title>\n";

    // one tile per patterned layer; solid and hollow ones need none
    std::map<std::string, std::string> fills;
    out << "<defs>\n";
    for (const std::string& layer : styles.order()) {
        const auto found = stipples.find(layer);
        if (found == stipples.end())
            continue;
        const std::vector<std::string>& rows = found->second;
        const std::string& color = styles.at(layer).fill_color;
        const bool solid = std::all_of(rows.begin(), rows.end(),
                                       [](const std::string& row) { return row.find('.') == std::string::npos; });
        const bool hollow = std::all_of(rows.begin(), rows.end(),
                                        [](const std::string& row) { return row.find('*') == std::string::npos; });
        if (solid || hollow) {
            fills[layer] = solid ? color : "none";
            continue;
        }
        const std::string id = "stipple." + layer;
        fills[layer] = "url(#" + id + ")";
        out << "<pattern id=\"" << id << "\" patternUnits=\"userSpaceOnUse\" width=\""
            << Picture::pixels(static_cast<double>(rows.front().size()) * options.stipple_px) << "\" height=\""
            << Picture::pixels(static_cast<double>(rows.size()) * options.stipple_px) << "\">"
            << "<path fill=\"" << color << "\" d=\"" << stipple_path(rows, options.stipple_px) << "\"/></pattern>\n";
    }
    out << "</defs>\n";
    out << "<rect width=\"" << width << "\" height=\"" << height << "\" fill=\"" << escaped(options.background)
        << "\"/>\n";

    // shapes, bottom layer first
    for (const std::string& layer : styles.order()) {
        const auto& rects = cell.rects(layer);
        const auto& polygons = cell.polygons(layer);
        if (rects.empty() && polygons.empty())
            continue;
        const auto fill = fills.find(layer);
        out << "<g id=\"" << layer << "\" fill=\"" << (fill == fills.end() ? "none" : fill->second)
            << "\" stroke=\"" << styles.at(layer).frame_color << "\" stroke-width=\"1.00\">\n";
        for (const Rect& rect : rects) {
            const long long x0 = picture.x(rect.x0);
            const long long y1 = picture.y(rect.y1);
            out << "<rect x=\"" << Picture::text(x0) << "\" y=\"" << Picture::text(y1) << "\" width=\""
                << Picture::text(picture.x(rect.x1) - x0) << "\" height=\"" << Picture::text(picture.y(rect.y0) - y1)
                << "\"/>\n";
        }
        for (const Polygon& polygon : polygons) {
            out << "<polygon points=\"";
            for (std::size_t index = 0; index < polygon.points.size(); ++index) {
                const Point& point = polygon.points[index];
                out << (index == 0 ? "" : " ") << Picture::text(picture.x(point.x)) << ","
                    << Picture::text(picture.y(point.y));
            }
            out << "\"/>\n";
        }
        out << "</g>\n";
    }

    // Labels go on top, centred on their points. A label that would cover an earlier one
    // moves a line at a time away from the middle of the cell, because rail and well pins
    // of a narrow cell sit a few tens of nm apart. The width is estimated at 0.7 em a character.
    struct Placed {
        long long x, y, half_width;
    };
    std::vector<Placed> placed;
    std::ostringstream texts;
    const long long line = Picture::round(100 * (options.label_px + 2 * options.halo_px));
    const long long baseline = Picture::round(35 * options.label_px);
    const long long middle = picture.y(bounds.y0 + (bounds.y1 - bounds.y0) / 2);
    for (const std::string& layer : styles.order()) {
        for (const Label& label : cell.labels(layer)) {
            const long long x = picture.x(label.x);
            long long y = picture.y(label.y);
            const long long half_width = Picture::round(
                35 * options.label_px * static_cast<double>(label.text.size()) + 100 * options.halo_px);
            const auto covers = [&](const Placed& other) {
                return std::llabs(other.x - x) < other.half_width + half_width && std::llabs(other.y - y) < line;
            };
            const long long step = y > middle ? line : -line;
            while (std::any_of(placed.begin(), placed.end(), covers))
                y += step;
            placed.push_back({x, y, half_width});
            texts << "<text x=\"" << Picture::text(x) << "\" y=\"" << Picture::text(y + baseline) << "\">"
                  << escaped(label.text) << "</text>\n";
        }
    }
    if (!texts.str().empty()) {
        const std::string font = "font-family=\"sans-serif\" font-size=\"" + Picture::pixels(options.label_px)
                                 + "\" font-weight=\"bold\" text-anchor=\"middle\"";
        if (options.halo_px > 0)
            out << "<g " << font << " fill=\"#ffffff\" stroke=\"#ffffff\" stroke-width=\""
                << Picture::pixels(2 * options.halo_px) << "\" stroke-linejoin=\"round\">\n"
                << texts.str() << "</g>\n";
        out << "<g " << font << " fill=\"#000000\">\n" << texts.str() << "</g>\n";
    }
    out << "</svg>\n";
    return out.str();
}

}  // namespace ixtrak::geom
