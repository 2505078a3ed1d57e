#include "ixtrak/geom/layer_map.hpp"

#include <fstream>
#include <optional>
#include <regex>
#include <utility>

#include "ixtrak/geom/error.hpp"

namespace ixtrak::geom {

namespace {

constexpr int max_gds_number = 65535;

struct NameTag {
    std::size_t line;
    std::string text;
    std::optional<std::string> key;
    GdsLayer numbers;
};

struct SourceTag {
    std::size_t line;
    GdsLayer numbers;
};

struct PropertiesBlock {
    std::size_t line;
    std::optional<NameTag> name;
    std::optional<SourceTag> source;
};

struct Definition {
    GdsLayer numbers;
    std::size_t line;
};

class LypParser {
public:
    explicit LypParser(std::string path) : path_(std::move(path)) {}

    std::map<std::string, GdsLayer> parse(std::istream& in)
    {
        std::string raw;
        std::size_t line = 0;
        while (std::getline(in, raw)) {
            ++line;
            read_line(line, trim(raw));
        }
        if (in.bad()) {
            throw Error::at_line(path_, line + 1, "read failed");
        }

        if (block_) {
            throw Error::at_line(path_, block_->line, "<properties> block is not closed");
        }
        if (definitions_.empty()) {
            throw Error::in_file(path_, "no 'LAYER.PURPOSE - L/D' layer entries");
        }

        std::map<std::string, GdsLayer> layers;
        for (const auto& [key, definition] : definitions_) {
            layers.emplace(key, definition.numbers);
        }
        return layers;
    }

private:
    static std::string trim(const std::string& text)
    {
        const auto first = text.find_first_not_of(" \t\r");
        if (first == std::string::npos) {
            return {};
        }
        const auto last = text.find_last_not_of(" \t\r");
        return text.substr(first, last - first + 1);
    }

    static bool mentions(const std::string& text, const char* tag)
    {
        return text.find(tag) != std::string::npos;
    }

    void read_line(std::size_t line, const std::string& text)
    {
        if (text == "<properties>") {
            if (block_) {
                throw Error::at_line(path_, line,
                                     "<properties> inside the block opened on line "
                                         + std::to_string(block_->line));
            }
            block_ = PropertiesBlock{line, std::nullopt, std::nullopt};
            return;
        }
        if (text == "</properties>") {
            if (!block_) {
                throw Error::at_line(path_, line, "</properties> without an open block");
            }
            close_block();
            return;
        }

        // the line-oriented reading needs the block tags on lines of their own
        if (mentions(text, "<properties") || mentions(text, "</properties")) {
            throw Error::at_line(path_, line, "properties tag not on a line of its own: " + text);
        }

        if (!block_) {
            return;
        }
        if (mentions(text, "<name") || mentions(text, "</name")) {
            read_name(line, text);
        } else if (mentions(text, "<source") || mentions(text, "</source")) {
            read_source(line, text);
        }
    }

    static std::optional<std::string> element_text(const std::string& text, const std::string& tag)
    {
        const std::string open = "<" + tag + ">";
        const std::string close = "</" + tag + ">";
        if (text.size() < open.size() + close.size()
            || text.compare(0, open.size(), open) != 0
            || text.compare(text.size() - close.size(), close.size(), close) != 0) {
            return std::nullopt;
        }
        std::string inner = text.substr(open.size(), text.size() - open.size() - close.size());
        if (inner.find_first_of("<>") != std::string::npos) {
            return std::nullopt;
        }
        return inner;
    }

    int gds_number(std::size_t line, const std::string& digits) const
    {
        if (digits.size() <= 5) {
            const int value = std::stoi(digits);
            if (value <= max_gds_number) {
                return value;
            }
        }
        throw Error::at_line(path_, line,
                             "GDS number " + digits + " is above "
                                 + std::to_string(max_gds_number));
    }

    void read_name(std::size_t line, const std::string& text)
    {
        if (block_->name) {
            throw Error::at_line(path_, line,
                                 "second <name> in the <properties> block (first on line "
                                     + std::to_string(block_->name->line) + ")");
        }
        const auto inner = element_text(text, "name");
        if (!inner) {
            throw Error::at_line(path_, line, "malformed <name> line: " + text);
        }

        // names without a purpose, such as "boundary - 235/0", are valid but not entries
        static const std::regex labelled(R"((.+) - ([0-9]+)/([0-9]+))");
        static const std::regex layer_purpose(R"([A-Za-z0-9_]+\.[A-Za-z0-9_]+)");
        std::smatch match;
        if (!std::regex_match(*inner, match, labelled)) {
            throw Error::at_line(path_, line, "name '" + *inner + "' does not read 'LABEL - L/D'");
        }
        const std::string label = match[1];
        const GdsLayer numbers{gds_number(line, match[2]), gds_number(line, match[3])};

        std::optional<std::string> key;
        if (std::regex_match(label, layer_purpose)) {
            key = label;
        } else if (label.find('.') != std::string::npos) {
            throw Error::at_line(path_, line,
                                 "name '" + *inner + "' does not read 'LAYER.PURPOSE - L/D'");
        }
        block_->name = NameTag{line, *inner, key, numbers};
    }

    void read_source(std::size_t line, const std::string& text)
    {
        if (block_->source) {
            throw Error::at_line(path_, line,
                                 "second <source> in the <properties> block (first on line "
                                     + std::to_string(block_->source->line) + ")");
        }
        const auto inner = element_text(text, "source");
        if (!inner) {
            throw Error::at_line(path_, line, "malformed <source> line: " + text);
        }

        static const std::regex layer_datatype(R"(([0-9]+)/([0-9]+)(@[0-9]+)?)");
        std::smatch match;
        if (!std::regex_match(*inner, match, layer_datatype)) {
            throw Error::at_line(path_, line, "source '" + *inner + "' does not read 'L/D@N'");
        }
        block_->source = SourceTag{line, {gds_number(line, match[1]), gds_number(line, match[2])}};
    }

    void close_block()
    {
        const PropertiesBlock block = *block_;
        block_.reset();

        if (!block.name) {
            throw Error::at_line(path_, block.line, "<properties> block has no <name>");
        }
        if (!block.source) {
            throw Error::at_line(path_, block.line, "<properties> block has no <source>");
        }

        const NameTag& name = *block.name;
        const SourceTag& source = *block.source;
        if (name.numbers.layer != source.numbers.layer
            || name.numbers.datatype != source.numbers.datatype) {
            throw Error::at_line(path_, source.line,
                                 "source " + numbers_text(source.numbers) + " disagrees with name '"
                                     + name.text + "' on line " + std::to_string(name.line));
        }
        if (!name.key) {
            return;
        }

        const auto [found, inserted] =
            definitions_.emplace(*name.key, Definition{name.numbers, name.line});
        const Definition& earlier = found->second;
        if (!inserted
            && (earlier.numbers.layer != name.numbers.layer
                || earlier.numbers.datatype != name.numbers.datatype)) {
            throw Error::at_line(path_, name.line,
                                 "layer '" + *name.key + "' is " + numbers_text(name.numbers)
                                     + " here but " + numbers_text(earlier.numbers) + " on line "
                                     + std::to_string(earlier.line));
        }
    }

    static std::string numbers_text(const GdsLayer& numbers)
    {
        return std::to_string(numbers.layer) + "/" + std::to_string(numbers.datatype);
    }

    std::string path_;
    std::optional<PropertiesBlock> block_;
    std::map<std::string, Definition> definitions_;
};

}  // namespace

LayerMap::LayerMap(std::string source, std::map<std::string, GdsLayer> layers)
    : source_(std::move(source)), layers_(std::move(layers))
{
}

LayerMap LayerMap::load(const std::string& lyp_path)
{
    std::ifstream in(lyp_path);
    if (!in) {
        throw Error::in_file(lyp_path, "cannot open layer properties file");
    }
    LypParser parser(lyp_path);
    return LayerMap(lyp_path, parser.parse(in));
}

const GdsLayer& LayerMap::at(const std::string& name) const
{
    const auto found = layers_.find(name);
    if (found == layers_.end()) {
        throw Error("layer '" + name + "' is not in " + source_);
    }
    return found->second;
}

bool LayerMap::contains(const std::string& name) const
{
    return layers_.count(name) != 0;
}

const std::string& LayerMap::source() const
{
    return source_;
}

std::size_t LayerMap::size() const
{
    return layers_.size();
}

std::vector<std::string> LayerMap::names() const
{
    std::vector<std::string> names;
    for (const auto& [name, numbers] : layers_)
        names.push_back(name);
    return names;
}

}  // namespace ixtrak::geom
