#include "ixtrak/geom/gds_writer.hpp"

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <fstream>
#include <limits>
#include <set>

#include "ixtrak/geom/error.hpp"

namespace ixtrak::geom {

namespace {

// record type in the high byte, data type in the low byte
namespace record {
constexpr std::uint16_t header = 0x0002;
constexpr std::uint16_t bgnlib = 0x0102;
constexpr std::uint16_t libname = 0x0206;
constexpr std::uint16_t units = 0x0305;
constexpr std::uint16_t endlib = 0x0400;
constexpr std::uint16_t bgnstr = 0x0502;
constexpr std::uint16_t strname = 0x0606;
constexpr std::uint16_t endstr = 0x0700;
constexpr std::uint16_t boundary = 0x0800;
constexpr std::uint16_t text = 0x0C00;
constexpr std::uint16_t layer = 0x0D02;
constexpr std::uint16_t datatype = 0x0E02;
constexpr std::uint16_t xy = 0x1003;
constexpr std::uint16_t endel = 0x1100;
constexpr std::uint16_t texttype = 0x1602;
constexpr std::uint16_t presentation = 0x1701;
constexpr std::uint16_t string = 0x1906;
}  // namespace record

constexpr int stream_version = 600;
constexpr std::size_t max_record_bytes = 65535;
constexpr std::size_t max_xy_points = (max_record_bytes - 4) / 8;
constexpr double user_unit = 1e-3;
constexpr double database_unit_m = 1e-9;

// font 0, vertical middle (bits 2-3 = 1), horizontal centre (bits 0-1 = 1)
constexpr std::uint16_t middle_centre = 0x0005;

// 2000-01-01 00:00:00 as modification and access time, so equal input gives equal bytes
const std::vector<std::int32_t> timestamp = {2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0};

// GDSII 8-byte real: sign bit, excess-64 exponent of 16, 56-bit fraction in [1/16, 1)
std::uint64_t gds_real(double value)
{
    if (value == 0.0) {
        return 0;
    }
    if (!std::isfinite(value)) {
        throw Error("GDS real cannot hold a non-finite value");
    }

    int binary_exponent = 0;
    const double fraction = std::frexp(std::fabs(value), &binary_exponent);
    const int hex_exponent =
        binary_exponent >= 0 ? (binary_exponent + 3) / 4 : -(-binary_exponent / 4);
    if (hex_exponent + 64 < 0 || hex_exponent + 64 > 127) {
        throw Error("value is outside the GDS real range");
    }

    // the shift is at least 53, so the double fraction converts without rounding
    const auto mantissa = static_cast<std::uint64_t>(
        std::ldexp(fraction, binary_exponent - 4 * hex_exponent + 56));
    const std::uint64_t sign = value < 0 ? std::uint64_t{1} << 63 : 0;
    return sign | static_cast<std::uint64_t>(hex_exponent + 64) << 56 | mantissa;
}

class RecordStream {
public:
    void empty(std::uint16_t type) { begin(type, 0); }

    void int16s(std::uint16_t type, const std::vector<std::int32_t>& values)
    {
        begin(type, 2 * values.size());
        for (const std::int32_t value : values) {
            put(static_cast<std::uint16_t>(value), 2);
        }
    }

    void int32s(std::uint16_t type, const std::vector<Coord>& values)
    {
        begin(type, 4 * values.size());
        for (const Coord value : values) {
            put(static_cast<std::uint32_t>(value), 4);
        }
    }

    void reals(std::uint16_t type, const std::vector<double>& values)
    {
        begin(type, 8 * values.size());
        for (const double value : values) {
            put(gds_real(value), 8);
        }
    }

    void ascii(std::uint16_t type, const std::string& text)
    {
        const std::size_t padded = text.size() + text.size() % 2;
        begin(type, padded);
        bytes_ += text;
        bytes_.append(padded - text.size(), '\0');
    }

    const std::string& bytes() const { return bytes_; }

private:
    void begin(std::uint16_t type, std::size_t payload)
    {
        const std::size_t length = payload + 4;
        if (length > max_record_bytes) {
            throw Error("GDS record of " + std::to_string(length) + " bytes exceeds "
                        + std::to_string(max_record_bytes));
        }
        put(length, 2);
        put(type, 2);
    }

    void put(std::uint64_t value, int width)
    {
        for (int shift = 8 * (width - 1); shift >= 0; shift -= 8) {
            bytes_.push_back(static_cast<char>((value >> shift) & 0xFF));
        }
    }

    std::string bytes_;
};

struct ResolvedLayer {
    const std::string* name;
    GdsLayer numbers;
};

void check_name(const std::string& what, const std::string& name)
{
    if (name.empty()) {
        throw Error(what + " is empty");
    }
    for (const char character : name) {
        if (character <= ' ' || character > '~') {
            throw Error(what + " '" + name + "' holds a character outside printable ASCII");
        }
    }
}

void check_coordinate(const Cell& cell, const std::string& layer, Coord value)
{
    if (value < std::numeric_limits<std::int32_t>::min()
        || value > std::numeric_limits<std::int32_t>::max()) {
        throw Error("cell '" + cell.name() + "' layer '" + layer + "': " + std::to_string(value)
                    + " nm does not fit a 32-bit GDS coordinate");
    }
}

std::vector<std::vector<ResolvedLayer>> resolve_layers(const std::vector<const Cell*>& cells,
                                                       const LayerMap& map)
{
    std::vector<std::vector<ResolvedLayer>> resolved;
    std::set<std::string> names;
    for (const Cell* cell : cells) {
        if (cell == nullptr) {
            throw Error("write_gds was given a null cell");
        }
        check_name("cell name", cell->name());
        if (!names.insert(cell->name()).second) {
            throw Error("cell '" + cell->name() + "' appears twice in one library");
        }

        std::vector<ResolvedLayer>& layers = resolved.emplace_back();
        for (const std::string& layer : cell->layers()) {
            layers.push_back({&layer, map.at(layer)});
            for (const Rect& rect : cell->rects(layer)) {
                for (const Coord value : {rect.x0, rect.y0, rect.x1, rect.y1}) {
                    check_coordinate(*cell, layer, value);
                }
            }
            for (const Polygon& polygon : cell->polygons(layer)) {
                if (polygon.points.size() + 1 > max_xy_points) {
                    throw Error("cell '" + cell->name() + "' layer '" + layer + "': polygon of "
                                + std::to_string(polygon.points.size()) + " corners exceeds the "
                                + std::to_string(max_xy_points)
                                + " points of one XY record with its closing point");
                }
                for (const Point& point : polygon.points) {
                    check_coordinate(*cell, layer, point.x);
                    check_coordinate(*cell, layer, point.y);
                }
            }
            for (const Label& label : cell->labels(layer)) {
                check_coordinate(*cell, layer, label.x);
                check_coordinate(*cell, layer, label.y);
            }
        }
    }
    return resolved;
}

void write_structure(RecordStream& stream, const Cell& cell,
                     const std::vector<ResolvedLayer>& layers)
{
    stream.int16s(record::bgnstr, timestamp);
    stream.ascii(record::strname, cell.name());

    for (const ResolvedLayer& layer : layers) {
        for (const Rect& rect : cell.rects(*layer.name)) {
            stream.empty(record::boundary);
            stream.int16s(record::layer, {layer.numbers.layer});
            stream.int16s(record::datatype, {layer.numbers.datatype});
            stream.int32s(record::xy, {rect.x0, rect.y0, rect.x1, rect.y0, rect.x1, rect.y1,
                                       rect.x0, rect.y1, rect.x0, rect.y0});
            stream.empty(record::endel);
        }

        for (const Polygon& polygon : cell.polygons(*layer.name)) {
            std::vector<Coord> values;
            values.reserve(2 * polygon.points.size() + 2);
            for (const Point& point : polygon.points) {
                values.push_back(point.x);
                values.push_back(point.y);
            }
            values.push_back(polygon.points.front().x);
            values.push_back(polygon.points.front().y);

            stream.empty(record::boundary);
            stream.int16s(record::layer, {layer.numbers.layer});
            stream.int16s(record::datatype, {layer.numbers.datatype});
            stream.int32s(record::xy, values);
            stream.empty(record::endel);
        }

        for (const Label& label : cell.labels(*layer.name)) {
            stream.empty(record::text);
            stream.int16s(record::layer, {layer.numbers.layer});
            stream.int16s(record::texttype, {layer.numbers.datatype});
            stream.int16s(record::presentation, {middle_centre});
            stream.int32s(record::xy, {label.x, label.y});
            stream.ascii(record::string, label.text);
            stream.empty(record::endel);
        }
    }

    stream.empty(record::endstr);
}

void replace_file(const std::string& path, const std::string& bytes)
{
    const std::string temporary = path + ".tmp";
    std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
    if (!out) {
        throw Error::in_file(temporary, "cannot open for writing");
    }
    out.write(bytes.data(), static_cast<std::streamsize>(bytes.size()));
    out.close();
    if (!out) {
        std::remove(temporary.c_str());
        throw Error::in_file(temporary, "write failed");
    }
    if (std::rename(temporary.c_str(), path.c_str()) != 0) {
        std::remove(temporary.c_str());
        throw Error::in_file(path, "cannot replace with " + temporary);
    }
}

}  // namespace

void write_gds(const std::vector<const Cell*>& cells, const LayerMap& map,
               const std::string& library_name, const std::string& path)
{
    check_name("library name", library_name);
    const auto resolved = resolve_layers(cells, map);

    RecordStream stream;
    stream.int16s(record::header, {stream_version});
    stream.int16s(record::bgnlib, timestamp);
    stream.ascii(record::libname, library_name);
    stream.reals(record::units, {user_unit, database_unit_m});

    for (std::size_t index = 0; index < cells.size(); ++index) {
        write_structure(stream, *cells[index], resolved[index]);
    }

    stream.empty(record::endlib);
    replace_file(path, stream.bytes());
}

}  // namespace ixtrak::geom
