#include <gtest/gtest.h>

#include <unistd.h>

#include <cmath>
#include <cstdint>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <string>
#include <vector>

#include "case_files.hpp"
#include "ixtrak/geom/error.hpp"
#include "ixtrak/geom/gds_writer.hpp"

namespace ixtrak::geom {
namespace {

namespace fs = std::filesystem;
using test::case_file;

struct Record {
    std::uint16_t type;
    std::string data;
};

std::uint64_t big_endian(const std::string& bytes, std::size_t offset, std::size_t width)
{
    std::uint64_t value = 0;
    for (std::size_t index = 0; index < width; ++index) {
        value = value << 8 | static_cast<unsigned char>(bytes.at(offset + index));
    }
    return value;
}

double decode_real(std::uint64_t bits)
{
    const double magnitude = std::ldexp(static_cast<double>(bits & 0x00FFFFFFFFFFFFFFULL),
                                        4 * (static_cast<int>(bits >> 56 & 0x7F) - 64) - 56);
    return bits >> 63 ? -magnitude : magnitude;
}

std::vector<std::int64_t> int16s(const Record& record)
{
    std::vector<std::int64_t> values;
    for (std::size_t offset = 0; offset < record.data.size(); offset += 2) {
        values.push_back(static_cast<std::int16_t>(big_endian(record.data, offset, 2)));
    }
    return values;
}

std::vector<std::int64_t> int32s(const Record& record)
{
    std::vector<std::int64_t> values;
    for (std::size_t offset = 0; offset < record.data.size(); offset += 4) {
        values.push_back(static_cast<std::int32_t>(big_endian(record.data, offset, 4)));
    }
    return values;
}

std::string read_bytes(const fs::path& path)
{
    std::ifstream in(path, std::ios::binary);
    EXPECT_TRUE(in.good()) << "cannot read " << path;
    return std::string(std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>());
}

std::vector<Record> split_records(const std::string& bytes)
{
    std::vector<Record> records;
    std::size_t offset = 0;
    while (offset < bytes.size()) {
        if (bytes.size() - offset < 4) {
            ADD_FAILURE() << "truncated record header at byte " << offset;
            break;
        }
        const auto length = static_cast<std::size_t>(big_endian(bytes, offset, 2));
        if (length < 4 || length % 2 != 0 || offset + length > bytes.size()) {
            ADD_FAILURE() << "bad record length " << length << " at byte " << offset;
            break;
        }
        records.push_back({static_cast<std::uint16_t>(big_endian(bytes, offset + 2, 2)),
                           bytes.substr(offset + 4, length - 4)});
        offset += length;
    }
    return records;
}

std::vector<std::uint16_t> types_of(const std::vector<Record>& records)
{
    std::vector<std::uint16_t> types;
    for (const Record& record : records) {
        types.push_back(record.type);
    }
    return types;
}

class GdsWriter : public ::testing::Test {
protected:
    void SetUp() override
    {
        const std::string test_name =
            ::testing::UnitTest::GetInstance()->current_test_info()->name();
        directory_ = fs::temp_directory_path()
                     / ("ixtrak_geom_" + test_name + "_" + std::to_string(::getpid()));
        fs::remove_all(directory_);
        fs::create_directories(directory_);

        cell_.add("met1.drawing", Rect::make(-100, 0, 500, 300));
        cell_.add("met1.label", Label{"A", 200, 150});
    }

    void TearDown() override { fs::remove_all(directory_); }

    std::vector<Record> write_and_read(const std::string& name)
    {
        const fs::path path = directory_ / name;
        write_gds({&cell_}, map_, "ixtrak", path.string());
        return split_records(read_bytes(path));
    }

    fs::path directory_;
    LayerMap map_ = LayerMap::load(case_file("two_layers.lyp"));
    Cell cell_{"inv"};
};

TEST_F(GdsWriter, StartsWithHeader)
{
    const fs::path path = directory_ / "inv.gds";
    write_gds({&cell_}, map_, "ixtrak", path.string());

    const std::string bytes = read_bytes(path);
    ASSERT_GE(bytes.size(), 6u);
    EXPECT_EQ(bytes.substr(0, 6), std::string("\x00\x06\x00\x02\x02\x58", 6));
}

TEST_F(GdsWriter, RecordOrder)
{
    const std::vector<std::uint16_t> expected = {
        0x0002, 0x0102, 0x0206, 0x0305,
        0x0502, 0x0606,
        0x0800, 0x0D02, 0x0E02, 0x1003, 0x1100,
        0x0C00, 0x0D02, 0x1602, 0x1701, 0x1003, 0x1906, 0x1100,
        0x0700, 0x0400,
    };
    const std::vector<Record> records = write_and_read("inv.gds");

    ASSERT_EQ(types_of(records), expected);
    EXPECT_EQ(int16s(records[1]),
              (std::vector<std::int64_t>{2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0}));
    EXPECT_EQ(records[2].data, "ixtrak");
    EXPECT_EQ(int16s(records[4]), int16s(records[1]));
    EXPECT_EQ(records[5].data, std::string("inv\0", 4));
    EXPECT_TRUE(records[19].data.empty());
}

TEST_F(GdsWriter, RepeatWritesAreEqual)
{
    write_gds({&cell_}, map_, "ixtrak", (directory_ / "first.gds").string());
    write_gds({&cell_}, map_, "ixtrak", (directory_ / "second.gds").string());

    const std::string first = read_bytes(directory_ / "first.gds");
    EXPECT_FALSE(first.empty());
    EXPECT_EQ(first, read_bytes(directory_ / "second.gds"));
}

TEST_F(GdsWriter, UnitsAreExactRealsInNanometres)
{
    const std::vector<Record> records = write_and_read("inv.gds");

    ASSERT_GE(records.size(), 4u);
    const Record& units = records[3];
    ASSERT_EQ(units.type, 0x0305);
    ASSERT_EQ(units.data.size(), 16u);

    // The often quoted 0x3e4189374bc6a7ef is the decimal 0.001 cut to 56 bits; the double
    // 1e-3 lies slightly above it and is exactly 0x...a7f0, which KLayout 0.30.8 writes too.
    EXPECT_EQ(big_endian(units.data, 0, 8), 0x3e4189374bc6a7f0ULL);
    EXPECT_EQ(big_endian(units.data, 8, 8), 0x3944b82fa09b5a54ULL);
    EXPECT_EQ(decode_real(big_endian(units.data, 0, 8)), 1e-3);
    EXPECT_EQ(decode_real(big_endian(units.data, 8, 8)), 1e-9);
}

TEST_F(GdsWriter, RectBecomesClosedBoundary)
{
    const std::vector<Record> records = write_and_read("inv.gds");

    ASSERT_GE(records.size(), 11u);
    ASSERT_EQ(records[6].type, 0x0800);
    EXPECT_EQ(int16s(records[7]), (std::vector<std::int64_t>{68}));
    EXPECT_EQ(int16s(records[8]), (std::vector<std::int64_t>{20}));
    ASSERT_EQ(records[9].type, 0x1003);
    EXPECT_EQ(int32s(records[9]),
              (std::vector<std::int64_t>{-100, 0, 500, 0, 500, 300, -100, 300, -100, 0}));
}

TEST_F(GdsWriter, LabelBecomesCentredText)
{
    const std::vector<Record> records = write_and_read("inv.gds");

    ASSERT_GE(records.size(), 18u);
    ASSERT_EQ(records[11].type, 0x0C00);
    EXPECT_EQ(int16s(records[12]), (std::vector<std::int64_t>{68}));
    EXPECT_EQ(int16s(records[13]), (std::vector<std::int64_t>{5}));
    EXPECT_EQ(int16s(records[14]), (std::vector<std::int64_t>{0x0005}));
    EXPECT_EQ(int32s(records[15]), (std::vector<std::int64_t>{200, 150}));
    EXPECT_EQ(records[16].data, std::string("A\0", 2));
}

// staircase of 10 nm steps with 2 * steps + 2 corners
Polygon staircase(int steps)
{
    std::vector<Point> points = {{0, 0}};
    for (int step = 0; step < steps; ++step) {
        points.push_back({10 * (steps - step), 10 * step});
        points.push_back({10 * (steps - step), 10 * (step + 1)});
    }
    points.push_back({0, 10 * steps});
    return Polygon::make(points);
}

TEST_F(GdsWriter, PolygonBecomesBoundaryAfterRects)
{
    cell_.add("met1.drawing", Polygon::make({{0, 400}, {200, 400}, {200, 500}, {100, 500},
                                             {100, 600}, {0, 600}}));
    const std::vector<std::uint16_t> expected = {
        0x0002, 0x0102, 0x0206, 0x0305,
        0x0502, 0x0606,
        0x0800, 0x0D02, 0x0E02, 0x1003, 0x1100,
        0x0800, 0x0D02, 0x0E02, 0x1003, 0x1100,
        0x0C00, 0x0D02, 0x1602, 0x1701, 0x1003, 0x1906, 0x1100,
        0x0700, 0x0400,
    };
    const std::vector<Record> records = write_and_read("inv.gds");

    ASSERT_EQ(types_of(records), expected);
    EXPECT_EQ(int32s(records[9]),
              (std::vector<std::int64_t>{-100, 0, 500, 0, 500, 300, -100, 300, -100, 0}));
    EXPECT_EQ(int16s(records[12]), (std::vector<std::int64_t>{68}));
    EXPECT_EQ(int16s(records[13]), (std::vector<std::int64_t>{20}));
    EXPECT_EQ(int32s(records[14]), (std::vector<std::int64_t>{0, 400, 200, 400, 200, 500, 100, 500,
                                                              100, 600, 0, 600, 0, 400}));
}

TEST_F(GdsWriter, PolygonFillsOneXyRecord)
{
    cell_.add("met1.drawing", staircase(4094));
    const std::vector<Record> records = write_and_read("inv.gds");

    ASSERT_GE(records.size(), 15u);
    ASSERT_EQ(records[14].type, 0x1003);
    EXPECT_EQ(int32s(records[14]).size(), 2u * 8191);
}

TEST_F(GdsWriter, OversizePolygonFails)
{
    cell_.add("met1.drawing", staircase(4095));
    const fs::path path = directory_ / "inv.gds";

    EXPECT_THROW(write_gds({&cell_}, map_, "ixtrak", path.string()), Error);
    EXPECT_FALSE(fs::exists(path));
    EXPECT_FALSE(fs::exists(path.string() + ".tmp"));
}

TEST_F(GdsWriter, PolygonBeyondGdsRangeFails)
{
    const fs::path path = directory_ / "inv.gds";
    Cell low("low");
    low.add("met1.drawing",
            Polygon::make({{-2147483645, 0}, {0, 0}, {0, 10}, {-2147483645, 10}}));
    Cell beyond("beyond");
    beyond.add("met1.drawing",
               Polygon::make({{0, 0}, {2147483650, 0}, {2147483650, 10}, {0, 10}}));

    EXPECT_NO_THROW(write_gds({&low}, map_, "ixtrak", path.string()));
    EXPECT_THROW(write_gds({&beyond}, map_, "ixtrak", (directory_ / "beyond.gds").string()), Error);
    EXPECT_FALSE(fs::exists(directory_ / "beyond.gds"));
}

TEST_F(GdsWriter, UnknownLayerLeavesNoFile)
{
    cell_.add("met9.drawing", Rect::make(0, 0, 100, 100));
    const fs::path path = directory_ / "inv.gds";

    EXPECT_THROW(write_gds({&cell_}, map_, "ixtrak", path.string()), Error);
    EXPECT_FALSE(fs::exists(path));
    EXPECT_FALSE(fs::exists(path.string() + ".tmp"));
}

TEST_F(GdsWriter, FailureKeepsEarlierFile)
{
    const fs::path path = directory_ / "inv.gds";
    write_gds({&cell_}, map_, "ixtrak", path.string());
    const std::string earlier = read_bytes(path);

    Cell broken("broken");
    broken.add("met9.drawing", Rect::make(0, 0, 100, 100));
    EXPECT_THROW(write_gds({&cell_, &broken}, map_, "ixtrak", path.string()), Error);
    EXPECT_EQ(read_bytes(path), earlier);
    EXPECT_FALSE(fs::exists(path.string() + ".tmp"));
}

TEST_F(GdsWriter, DuplicateCellNameFails)
{
    Cell twin("inv");
    const fs::path path = directory_ / "inv.gds";

    EXPECT_THROW(write_gds({&cell_, &twin}, map_, "ixtrak", path.string()), Error);
    EXPECT_FALSE(fs::exists(path));
}

TEST_F(GdsWriter, UnwritableTargetFails)
{
    const fs::path path = directory_ / "missing_folder" / "inv.gds";

    EXPECT_THROW(write_gds({&cell_}, map_, "ixtrak", path.string()), Error);
    EXPECT_FALSE(fs::exists(path.parent_path()));
}

}  // namespace
}  // namespace ixtrak::geom
