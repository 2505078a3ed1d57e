#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

#include "ixtrak/char/waveform.hpp"
#include "ixtrak/geom/error.hpp"

namespace {

using namespace ixtrak::characteriser;
using ixtrak::geom::Error;

const std::vector<double> ramp_time{0, 1e-9, 2e-9, 3e-9, 4e-9};
const std::vector<double> ramp{0, 0.45, 0.9, 1.35, 1.8};

std::string scratch(const std::string& name)
{
    const auto folder = std::filesystem::temp_directory_path() / "ixtrak_waveform_test";
    std::filesystem::create_directories(folder);
    return (folder / name).string();
}

std::string write(const std::string& name, const std::string& body)
{
    const auto path = scratch(name);
    std::ofstream(path) << body;
    return path;
}

template <typename Call>
std::string message_of(Call call)
{
    try {
        call();
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

bool starts_with(const std::string& text, const std::string& prefix)
{
    return text.rfind(prefix, 0) == 0;
}

const std::string wrdata_header = " time            v(a)            v(x)            i(vvpwr)       \n";

// crossings

TEST(Crossing, InterpolatesOnARamp)
{
    EXPECT_NEAR(crossing(ramp_time, ramp, 0.6, Edge::rise, 0), 4e-9 / 3, 1e-20);
    EXPECT_NEAR(crossing(ramp_time, ramp, 0.6, Edge::rise, 1.2e-9), 4e-9 / 3, 1e-20);
}

TEST(Crossing, JustInsideTheFirstAndLastSegments)
{
    EXPECT_NEAR(crossing(ramp_time, ramp, 0.001, Edge::rise, 0), 0.001 / 0.45 * 1e-9, 1e-20);
    EXPECT_NEAR(crossing(ramp_time, ramp, 1.799, Edge::rise, 0), 3e-9 + 0.449 / 0.45 * 1e-9, 1e-20);
}

TEST(Crossing, JustBeforeTheFirstSampleThrows)
{
    const auto message = message_of([] { crossing(ramp_time, ramp, -0.001, Edge::rise, 0); });
    EXPECT_EQ(message, "no rising crossing of -0.001 after 0");
}

TEST(Crossing, JustAfterTheLastSampleThrows)
{
    const auto message = message_of([] { crossing(ramp_time, ramp, 1.801, Edge::rise, 1e-9); });
    EXPECT_EQ(message, "no rising crossing of 1.801 after 1e-09");
}

TEST(Crossing, FallingEdge)
{
    const std::vector<double> fall(ramp.rbegin(), ramp.rend());
    EXPECT_NEAR(crossing(ramp_time, fall, 0.6, Edge::fall, 0), 8e-9 / 3, 1e-20);
    EXPECT_THROW(crossing(ramp_time, fall, 0.6, Edge::rise, 0), Error);
}

TEST(Crossing, StartAfterAnEarlierCrossing)
{
    const std::vector<double> pulses{0, 1.8, 0, 1.8, 0};
    EXPECT_NEAR(crossing(ramp_time, pulses, 0.9, Edge::rise, 0), 0.5e-9, 1e-20);
    EXPECT_NEAR(crossing(ramp_time, pulses, 0.9, Edge::rise, 0.7e-9), 2.5e-9, 1e-20);
    EXPECT_NEAR(crossing(ramp_time, pulses, 0.9, Edge::fall, 0.7e-9), 1.5e-9, 1e-20);
}

TEST(Crossing, BadInputsThrow)
{
    EXPECT_THROW(crossing(ramp_time, ramp, 0.9, Edge::rise, -1e-12), Error);
    EXPECT_THROW(crossing(ramp_time, ramp, 0.9, Edge::rise, 4.001e-9), Error);
    EXPECT_THROW(crossing({}, {}, 0.9, Edge::rise, 0), Error);
    EXPECT_THROW(crossing(ramp_time, {0, 1}, 0.9, Edge::rise, 0), Error);
}

// integrals

TEST(Integral, Triangle)
{
    const std::vector<double> time{0, 1e-9, 2e-9};
    const std::vector<double> current{0, 1e-3, 0};
    EXPECT_NEAR(integral(time, current, 0, 2e-9), 1e-12, 1e-26);
    EXPECT_NEAR(integral(time, current, 0.5e-9, 1.5e-9), 0.75e-12, 1e-26);
    EXPECT_NEAR(integral(time, current, 0.2e-9, 0.6e-9), 0.16e-12, 1e-26);
    EXPECT_NEAR(value_at(time, current, 1.5e-9), 0.5e-3, 1e-15);
}

TEST(Integral, OutsideTheRecordThrows)
{
    const std::vector<double> time{0, 1e-9, 2e-9};
    const std::vector<double> current{0, 1e-3, 0};
    EXPECT_THROW(integral(time, current, -1e-10, 1e-9), Error);
    EXPECT_THROW(integral(time, current, 0, 2.1e-9), Error);
    EXPECT_THROW(integral(time, current, 1.5e-9, 0.5e-9), Error);
    EXPECT_THROW(value_at(time, current, 2.1e-9), Error);
}

// wrdata files

TEST(Wrdata, ReadsNamesAndValues)
{
    const auto path = write("waveform_good.txt", wrdata_header +
        " 0.00000000e+00  0.00000000e+00  1.80000000e+00 -1.80000000e-03 \n"
        " 1.00000000e-10  9.00000000e-01  1.80000000e+00 -2.00000000e-03 \n"
        " 1.00000000e-10  9.00000000e-01  1.80000000e+00 -2.00000000e-03 \n"
        " 2.00000000e-10  1.80000000e+00  9.00000000e-01 -2.50000000e-03 \n");
    const auto trace = read_wrdata(path);
    EXPECT_EQ(trace.names, (std::vector<std::string>{"v(a)", "v(x)", "i(vvpwr)"}));
    ASSERT_EQ(trace.time.size(), 4u);
    EXPECT_DOUBLE_EQ(trace.time[3], 2e-10);
    EXPECT_DOUBLE_EQ(trace.column("v(x)")[3], 0.9);
    EXPECT_DOUBLE_EQ(trace.column("i(vvpwr)")[0], -1.8e-3);
    EXPECT_EQ(message_of([&] { trace.column("v(y)"); }), path + ": no vector v(y) in the waveform");
}

TEST(Wrdata, GarbledNumberNamesTheLine)
{
    const auto path = write("waveform_garbled.txt", wrdata_header +
        " 0.00000000e+00  0.00000000e+00  1.80000000e+00 -1.80000000e-03 \n"
        " 1.00000000e-10  1.2e-9x  1.80000000e+00 -2.00000000e-03 \n");
    const auto message = message_of([&] { read_wrdata(path); });
    EXPECT_TRUE(starts_with(message, path + ":3: ")) << message;
    EXPECT_NE(message.find("1.2e-9x"), std::string::npos) << message;

    const auto not_a_number = write("waveform_nan.txt", wrdata_header + " 0  nan  1.8  0\n");
    EXPECT_TRUE(starts_with(message_of([&] { read_wrdata(not_a_number); }), not_a_number + ":2: "));
}

TEST(Wrdata, MissingFileFails)
{
    const auto path = scratch("waveform_absent.txt");
    EXPECT_EQ(message_of([&] { read_wrdata(path); }), path + ": cannot open the waveform");
}

TEST(Wrdata, DecreasingTimeFails)
{
    const auto path = write("waveform_backwards.txt", wrdata_header +
        " 2.0e-10  0  1.8  0\n"
        " 1.0e-10  0  1.8  0\n");
    const auto message = message_of([&] { read_wrdata(path); });
    EXPECT_TRUE(starts_with(message, path + ":3: ")) << message;
}

TEST(Wrdata, ShortLineFails)
{
    const auto path = write("waveform_short.txt", wrdata_header +
        " 0  0  1.8  0\n"
        " 1.0e-10  0  1.8\n");
    const auto message = message_of([&] { read_wrdata(path); });
    EXPECT_TRUE(starts_with(message, path + ":3: ")) << message;
}

TEST(Wrdata, HeaderMustStartWithTime)
{
    const auto path = write("waveform_no_header.txt", " 0  0  1.8  0\n");
    const auto message = message_of([&] { read_wrdata(path); });
    EXPECT_TRUE(starts_with(message, path + ":1: ")) << message;
}

// ngspice logs

const std::string clean_log =
    "Circuit: ixtrak_15t__inv_4 rise\n"
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    "ixtrak leakage 0 1.234e-09\n"
    "ixtrak point 0 0\n"
    "ixtrak leakage 1 2.5E-09\n"
    "Note: Simulation executed from .control section\n";

TEST(Log, ReadsRecordsInOrder)
{
    const auto path = write("log_clean.log", clean_log);
    const auto records = log_records(path, "leakage");
    ASSERT_EQ(records.size(), 2u);
    EXPECT_EQ(records[0], (std::vector<double>{0, 1.234e-9}));
    EXPECT_EQ(records[1], (std::vector<double>{1, 2.5e-9}));
    EXPECT_NO_THROW(check_log(path));
}

TEST(Log, GarbledRecordNamesTheLine)
{
    const auto path = write("log_garbled.log", "ixtrak leakage 0 1.234e-09\nixtrak leakage 1 2.5e-9x\n");
    const auto message = message_of([&] { log_records(path, "leakage"); });
    EXPECT_TRUE(starts_with(message, path + ":2: ")) << message;
    EXPECT_NE(message.find("2.5e-9x"), std::string::npos) << message;
}

TEST(Log, MissingFileFails)
{
    const auto path = scratch("log_absent.log");
    EXPECT_EQ(message_of([&] { log_records(path, "leakage"); }), path + ": cannot open the ngspice log");
    EXPECT_THROW(check_log(path), Error);
}

TEST(Log, ErrorLineFails)
{
    const auto path = write("log_error.log", clean_log + "Error: no such vector v(y)\n");
    const auto message = message_of([&] { check_log(path); });
    EXPECT_EQ(message, path + ":7: ngspice reported 'Error: no such vector v(y)'");
}

}  // namespace
