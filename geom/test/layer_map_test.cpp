#include <gtest/gtest.h>

#include <cstdlib>
#include <string>

#include "case_files.hpp"
#include "ixtrak/geom/error.hpp"
#include "ixtrak/geom/layer_map.hpp"

namespace ixtrak::geom {
namespace {

using test::case_file;
using test::expect_starts_with;

std::string load_error(const std::string& path)
{
    try {
        LayerMap::load(path);
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

void expect_layer(const LayerMap& map, const std::string& name, int layer, int datatype)
{
    ASSERT_TRUE(map.contains(name)) << name;
    EXPECT_EQ(map.at(name).layer, layer) << name;
    EXPECT_EQ(map.at(name).datatype, datatype) << name;
}

TEST(LayerMap, LoadsKitFile)
{
    const char* pdk_root = std::getenv("PDK_ROOT");
    ASSERT_NE(pdk_root, nullptr) << "PDK_ROOT is not set; the kit layer file cannot be found";
    const std::string path = std::string(pdk_root) + "/sky130A/libs.tech/klayout/tech/sky130A.lyp";

    const LayerMap map = LayerMap::load(path);

    EXPECT_EQ(map.source(), path);
    expect_layer(map, "met1.drawing", 68, 20);
    expect_layer(map, "met1.pin", 68, 16);
    expect_layer(map, "met1.label", 68, 5);
    expect_layer(map, "areaid.standardc", 81, 4);
    expect_layer(map, "prBoundary.boundary", 235, 4);
    EXPECT_FALSE(map.contains("boundary"));
    EXPECT_FALSE(map.contains("urpm"));
    EXPECT_GT(map.size(), 100u);
}

TEST(LayerMap, SkipsOtherBlocksAndRepeats)
{
    const LayerMap map = LayerMap::load(case_file("two_layers.lyp"));

    EXPECT_EQ(map.size(), 2u);
    expect_layer(map, "met1.drawing", 68, 20);
    expect_layer(map, "met1.label", 68, 5);
    EXPECT_FALSE(map.contains("sparse"));
    EXPECT_FALSE(map.contains("boundary"));
}

TEST(LayerMap, MissingFileFails)
{
    const std::string path = case_file("no_such_file.lyp");
    expect_starts_with(load_error(path), path + ": ");
}

TEST(LayerMap, GarbledSourceFailsAtItsLine)
{
    const std::string path = case_file("garbled_source.lyp");
    expect_starts_with(load_error(path), path + ":19: ");
}

TEST(LayerMap, NameSourceDisagreementFailsAtSourceLine)
{
    const std::string path = case_file("name_source_mismatch.lyp");
    const std::string message = load_error(path);
    expect_starts_with(message, path + ":19: ");
    EXPECT_NE(message.find("68/17"), std::string::npos) << message;
}

TEST(LayerMap, GarbledNameFailsAtItsLine)
{
    const std::string path = case_file("garbled_name.lyp");
    expect_starts_with(load_error(path), path + ":18: ");
}

TEST(LayerMap, BlockWithoutSourceFailsAtBlockLine)
{
    const std::string path = case_file("missing_source.lyp");
    const std::string message = load_error(path);
    expect_starts_with(message, path + ":12: ");
    EXPECT_NE(message.find("<source>"), std::string::npos) << message;
}

TEST(LayerMap, ConflictingDuplicateFailsAtSecondName)
{
    const std::string path = case_file("conflicting_duplicate.lyp");
    const std::string message = load_error(path);
    expect_starts_with(message, path + ":27: ");
    EXPECT_NE(message.find("line 9"), std::string::npos) << message;
}

TEST(LayerMap, FileWithoutEntriesFails)
{
    const std::string path = case_file("no_entries.lyp");
    expect_starts_with(load_error(path), path + ": ");
}

TEST(LayerMap, UnknownLayerFailsNamingIt)
{
    const std::string path = case_file("two_layers.lyp");
    const LayerMap map = LayerMap::load(path);

    EXPECT_FALSE(map.contains("met9.drawing"));
    try {
        map.at("met9.drawing");
        FAIL() << "at() accepted an unknown layer";
    } catch (const Error& error) {
        EXPECT_EQ(std::string(error.what()), "layer 'met9.drawing' is not in " + path);
    }
}

}  // namespace
}  // namespace ixtrak::geom
