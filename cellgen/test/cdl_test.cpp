#include <gtest/gtest.h>

#include <cstdio>
#include <fstream>
#include <string>

#include "ixtrak/cellgen/cdl.hpp"
#include "ixtrak/geom/error.hpp"

namespace {

using ixtrak::cellgen::read_cdl;
using ixtrak::geom::Error;

const std::string cases = std::string(IXTRAK_SOURCE_DIR) + "/tests/cases/cellgen/";

std::string message_of(const std::string& path)
{
    try {
        read_cdl(path);
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

TEST(Cdl, ReadsTheInverter)
{
    const auto subckt = read_cdl(std::string(IXTRAK_SOURCE_DIR) + "/cells/cdl/ixtrak_15t__inv_4.cdl");
    EXPECT_EQ(subckt.name, "ixtrak_15t__inv_4");
    EXPECT_EQ(subckt.ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
    ASSERT_EQ(subckt.devices.size(), 2u);
    EXPECT_EQ(subckt.devices[0].width, 2600);
    EXPECT_EQ(subckt.devices[0].length, 150);
    EXPECT_EQ(subckt.devices[0].fingers, 2);
    EXPECT_EQ(subckt.devices[1].model, "sky130_fd_pr__pfet_01v8");
    EXPECT_EQ(subckt.devices[1].width, 4000);
}

TEST(Cdl, JoinsContinuationLines)
{
    const auto subckt = read_cdl(cases + "continued.cdl");
    ASSERT_EQ(subckt.devices.size(), 1u);
    EXPECT_EQ(subckt.devices[0].width, 1000);
    EXPECT_EQ(subckt.devices[0].line, 3u);
}

TEST(Cdl, MissingFileNamesTheFile)
{
    EXPECT_EQ(message_of(cases + "absent.cdl"), cases + "absent.cdl: cannot open the schematic");
}

TEST(Cdl, ShortDeviceLineNamesTheLine)
{
    const auto message = message_of(cases + "short_device.cdl");
    EXPECT_EQ(message.rfind(cases + "short_device.cdl:3: ", 0), 0u) << message;
}

TEST(Cdl, GarbledWidthNamesTheLine)
{
    const auto message = message_of(cases + "garbled_width.cdl");
    EXPECT_EQ(message.rfind(cases + "garbled_width.cdl:4: ", 0), 0u) << message;
    EXPECT_NE(message.find("W=2.6x"), std::string::npos) << message;
}

TEST(Cdl, OffGridWidthFails)
{
    const auto message = message_of(cases + "off_grid.cdl");
    EXPECT_EQ(message.rfind(cases + "off_grid.cdl:3: ", 0), 0u) << message;
}

TEST(Cdl, UnclosedSubcktFails)
{
    const auto message = message_of(cases + "no_ends.cdl");
    EXPECT_EQ(message.rfind(cases + "no_ends.cdl:2: ", 0), 0u) << message;
}

TEST(Cdl, UnknownStatementFails)
{
    const auto message = message_of(cases + "unknown_line.cdl");
    EXPECT_EQ(message.rfind(cases + "unknown_line.cdl:4: ", 0), 0u) << message;
}

TEST(Cdl, EmptyFileFails)
{
    EXPECT_EQ(message_of(cases + "empty.cdl"), cases + "empty.cdl: no .SUBCKT found");
}

}  // namespace
