#include "ixtrak/cellgen/table.hpp"

#include <cmath>
#include <cstdlib>

#include <toml++/toml.hpp>

#include "ixtrak/geom/error.hpp"

namespace ixtrak::cellgen {

namespace {

using geom::Error;

class Reader {
public:
    Reader(std::string path, const toml::table& root) : path_(std::move(path)), root_(root) {}

    const toml::table& table(const std::string& name) const
    {
        const auto* node = root_.get(name);
        if (!node || !node->is_table())
            throw Error::in_file(path_, "table [" + name + "] is missing");
        return *node->as_table();
    }

    const toml::node& node(const toml::table& table, const std::string& section, const std::string& key) const
    {
        const auto* node = table.get(key);
        if (!node)
            throw Error::at_line(path_, table.source().begin.line, "key " + section + "." + key + " is missing");
        return *node;
    }

    std::string text(const toml::table& table, const std::string& section, const std::string& key) const
    {
        const auto& value = node(table, section, key);
        if (!value.is_string())
            throw Error::at_line(path_, value.source().begin.line, section + "." + key + " must be a string");
        return value.as_string()->get();
    }

    Coord length(const toml::table& table, const std::string& section, const std::string& key) const
    {
        const auto& value = node(table, section, key);
        if (!value.is_floating_point() && !value.is_integer())
            throw Error::at_line(path_, value.source().begin.line, section + "." + key + " must be a number in um");
        const double um = value.value<double>().value();
        const Coord nm = geom::snap_um(um);
        if (std::fabs(um * 1000.0 - static_cast<double>(nm)) > 1e-6)
            throw Error::at_line(path_, value.source().begin.line, section + "." + key + " is off the 0.005 um grid");
        return nm;
    }

    std::pair<int, int> tracks(const toml::table& table, const std::string& section, const std::string& key) const
    {
        const auto& value = node(table, section, key);
        const auto* array = value.as_array();
        if (!array || array->size() != 2 || !(*array)[0].is_integer() || !(*array)[1].is_integer())
            throw Error::at_line(path_, value.source().begin.line, section + "." + key + " must be [low, high] tracks");
        const int low = static_cast<int>((*array)[0].value<int64_t>().value());
        const int high = static_cast<int>((*array)[1].value<int64_t>().value());
        if (low > high || (high - low) % 2 != 0)
            throw Error::at_line(path_, value.source().begin.line,
                                 section + "." + key + " must span an odd number of tracks");
        return {low, high};
    }

    const std::string& path() const { return path_; }

private:
    std::string path_;
    const toml::table& root_;
};

}  // namespace

std::string expand(const std::string& path, std::size_t line, const std::string& text)
{
    std::string result;
    for (std::size_t i = 0; i < text.size();) {
        if (text[i] != '$') {
            result += text[i++];
            continue;
        }
        std::size_t end = i + 1;
        while (end < text.size() && (std::isalnum(static_cast<unsigned char>(text[end])) || text[end] == '_'))
            ++end;
        const std::string name = text.substr(i + 1, end - i - 1);
        const char* value = std::getenv(name.c_str());
        if (name.empty() || !value || !*value)
            throw Error::at_line(path, line, "environment variable " + name + " is not set");
        result += value;
        i = end;
    }
    return result;
}

const std::string& Table::layer(const std::string& role) const
{
    const auto found = layers.find(role);
    if (found == layers.end())
        throw Error::in_file(path, "layer role " + role + " is missing from [layers]");
    return found->second;
}

const CellEntry& Table::cell(const std::string& name) const
{
    for (const auto& entry : cells)
        if (entry.name == name)
            return entry;
    throw Error::in_file(path, "cell " + name + " is not listed");
}

std::string Table::schematic_path(const std::string& cell) const
{
    std::string relative = schematic;
    const auto mark = relative.find("{cell}");
    if (mark != std::string::npos)
        relative.replace(mark, 6, cell);
    const auto slash = path.rfind('/');
    return slash == std::string::npos ? relative : path.substr(0, slash + 1) + relative;
}

Table read_table(const std::string& path)
{
    toml::table root;
    try {
        root = toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        const auto line = error.source().begin.line;
        if (line == 0)
            throw Error::in_file(path, std::string(error.description()));
        throw Error::at_line(path, line, std::string(error.description()));
    }
    const Reader reader(path, root);

    Table table;
    table.path = path;

    // library
    const auto& library = reader.table("library");
    table.library = reader.text(library, "library", "name");
    table.site = reader.text(library, "library", "site");
    if (library.contains("double_site"))
        table.double_site = reader.text(library, "library", "double_site");
    table.schematic = reader.text(library, "library", "schematic");
    table.power = reader.text(library, "library", "power");
    table.ground = reader.text(library, "library", "ground");
    table.nwell_body = reader.text(library, "library", "nwell_body");
    table.pwell_body = reader.text(library, "library", "pwell_body");

    // template
    const auto& shape = reader.table("template");
    auto& t = table.shape;
    const auto length = [&](const char* key) { return reader.length(shape, "template", key); };
    t.site_width = length("site_width");
    t.height = length("height");
    t.track_offset = length("track_offset");
    t.track_pitch = length("track_pitch");
    t.column_offset = length("column_offset");
    t.rail_half_width = length("rail_half_width");
    t.well_edge = length("well_edge");
    t.well_overhang = length("well_overhang");
    t.ndiff_bottom = length("ndiff_bottom");
    t.ndiff_top = length("ndiff_top");
    t.pdiff_bottom = length("pdiff_bottom");
    t.pdiff_top = length("pdiff_top");
    t.poly_contact_bottom = length("poly_contact_bottom");
    t.gate_length = length("gate_length");
    t.tap_length = length("tap_length");
    t.gate_contact_reach = length("gate_contact_reach");
    std::tie(t.input_track_low, t.input_track_high) = reader.tracks(shape, "template", "input_tracks");
    std::tie(t.output_track_low, t.output_track_high) = reader.tracks(shape, "template", "output_tracks");
    if (t.height % t.track_pitch != 0 || t.track_offset * 2 != t.track_pitch)
        throw Error::at_line(path, shape.source().begin.line,
                             "the height must be whole track pitches with tracks at half a pitch");

    // kit files
    const auto& kit = reader.table("kit");
    const auto kit_path = [&](const char* key) {
        return expand(path, reader.node(kit, "kit", key).source().begin.line, reader.text(kit, "kit", key));
    };
    table.layer_properties = kit_path("layer_properties");
    table.kit_files["magic_tech"] = {kit_path("magic_tech"), geom::RuleFormat::magic};
    table.kit_files["klayout_drc"] = {kit_path("klayout_drc"), geom::RuleFormat::klayout};
    table.kit_files["klayout_lydrc"] = {kit_path("klayout_lydrc"), geom::RuleFormat::klayout};

    // rule sources: a kit file key, or a table of file, name, message and less
    const auto& rules = reader.table("rules");
    for (const auto& [key, value] : rules) {
        const std::string name(key.str());
        const auto line = value.source().begin.line;
        geom::RuleSource source{"", name, "", "", line};
        if (value.is_string()) {
            source.file = value.as_string()->get();
        } else if (const auto* entry = value.as_table()) {
            for (const auto& [field, text] : *entry) {
                if (!text.is_string())
                    throw Error::at_line(path, line,
                                         "rules." + name + "." + std::string(field.str()) + " must be a string");
                const std::string& content = text.as_string()->get();
                if (field == "file")
                    source.file = content;
                else if (field == "name")
                    source.name = content;
                else if (field == "message")
                    source.message = content;
                else if (field == "less")
                    source.less = content;
                else
                    throw Error::at_line(path, line,
                                         "rules." + name + ": unknown key " + std::string(field.str()));
            }
        } else {
            throw Error::at_line(path, line, "rules." + name + " must be a kit file key or a table");
        }
        if (source.file.empty())
            throw Error::at_line(path, line, "rules." + name + " names no kit file");
        table.rule_sources[name] = source;
    }

    // layers
    const auto& layers = reader.table("layers");
    for (const auto& [key, value] : layers) {
        if (!value.is_string())
            throw Error::at_line(path, value.source().begin.line, "layers." + std::string(key.str()) + " must be a string");
        table.layers[std::string(key.str())] = value.as_string()->get();
        table.layer_lines[std::string(key.str())] = value.source().begin.line;
    }

    // cells
    const auto* cells = root.get_as<toml::array>("cell");
    if (!cells || cells->empty())
        throw Error::in_file(path, "no [[cell]] is listed");
    for (const auto& node : *cells) {
        const auto* entry = node.as_table();
        if (!entry)
            throw Error::at_line(path, node.source().begin.line, "[[cell]] must be a table");
        const std::string name = reader.text(*entry, "cell", "name");
        const std::string kind = reader.text(*entry, "cell", "kind");
        if (kind != "logic" && kind != "tie" && kind != "tap" && kind != "fill" && kind != "decap")
            throw Error::at_line(path, entry->get("kind")->source().begin.line,
                                 "cell kind " + kind + " is not logic, tie, tap, fill or decap");
        for (const auto& other : table.cells)
            if (other.name == name)
                throw Error::at_line(path, entry->source().begin.line, "cell " + name + " is listed twice");
        int sites = 0;
        if (const auto* value = entry->get("sites")) {
            const auto* count = value->as_integer();
            if (kind != "fill" && kind != "decap")
                throw Error::at_line(path, value->source().begin.line,
                                     "cell " + name + ": only a fill or decap cell is given its sites");
            if (!count || count->get() < 1)
                throw Error::at_line(path, value->source().begin.line,
                                     "cell " + name + ": sites must be a whole number of at least 1");
            sites = static_cast<int>(count->get());
        } else if (kind == "fill" || kind == "decap") {
            throw Error::at_line(path, entry->source().begin.line, kind + " cell " + name + " needs sites");
        }
        int rows = 1;
        if (const auto* value = entry->get("rows")) {
            const auto* count = value->as_integer();
            if (!count || (count->get() != 1 && count->get() != 2))
                throw Error::at_line(path, value->source().begin.line, "cell " + name + ": rows must be 1 or 2");
            rows = static_cast<int>(count->get());
            if (rows == 2 && kind != "logic")
                throw Error::at_line(path, value->source().begin.line,
                                     "cell " + name + ": only a logic cell spans two rows");
            if (rows == 2 && table.double_site.empty())
                throw Error::at_line(path, value->source().begin.line,
                                     "cell " + name + " spans two rows, and [library] names no double_site");
        }
        table.cells.push_back({name, kind, entry->source().begin.line, sites, rows});
    }
    return table;
}

geom::RuleSet load_rules(const Table& table)
{
    return geom::RuleSet::load(table.kit_files, table.rule_sources, table.path);
}

void check_layers(const Table& table, const geom::LayerMap& map)
{
    for (const auto& [role, name] : table.layers)
        if (!map.contains(name))
            throw Error::at_line(table.path, table.layer_lines.at(role),
                                 "layer '" + name + "' is not in " + map.source());
}

}  // namespace ixtrak::cellgen
