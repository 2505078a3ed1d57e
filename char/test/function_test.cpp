#include <gtest/gtest.h>

#include <cmath>
#include <map>
#include <string>
#include <vector>

#include "ixtrak/char/function.hpp"
#include "ixtrak/geom/error.hpp"

namespace {

using ixtrak::characteriser::Function;
using ixtrak::characteriser::Sense;
using ixtrak::geom::Error;
namespace characteriser = ixtrak::characteriser;

using State = std::map<std::string, bool>;

bool value_of(const std::string& text, const State& inputs)
{
    return Function::parse(text).evaluate(inputs);
}

std::string message_of(const std::string& text)
{
    try {
        Function::parse(text);
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

TEST(Function, ParsesInverters)
{
    for (const std::string text : {"!A", "~A"}) {
        EXPECT_TRUE(value_of(text, {{"A", false}})) << text;
        EXPECT_FALSE(value_of(text, {{"A", true}})) << text;
    }
    EXPECT_TRUE(value_of("A", {{"A", true}}));
    EXPECT_FALSE(value_of("A", {{"A", false}}));
}

TEST(Function, ParsesGates)
{
    EXPECT_TRUE(value_of("(A&B)|C", {{"A", true}, {"B", true}, {"C", false}}));
    EXPECT_FALSE(value_of("(A&B)|C", {{"A", true}, {"B", false}, {"C", false}}));
    EXPECT_TRUE(value_of("(A&B)|C", {{"A", false}, {"B", false}, {"C", true}}));
    EXPECT_TRUE(value_of("A ^ B", {{"A", true}, {"B", false}}));
    EXPECT_FALSE(value_of("A ^ B", {{"A", true}, {"B", true}}));
    EXPECT_TRUE(value_of("A*B + C", {{"A", true}, {"B", true}, {"C", false}}));
}

TEST(Function, ParsesConstants)
{
    const auto high = Function::parse("1'b1");
    EXPECT_TRUE(high.constant());
    EXPECT_TRUE(high.evaluate({}));
    const auto low = Function::parse("0");
    EXPECT_TRUE(low.constant());
    EXPECT_FALSE(low.evaluate({}));
}

TEST(Function, FollowsPrecedence)
{
    EXPECT_TRUE(value_of("A|B&C", {{"A", true}, {"B", false}, {"C", false}}));
    EXPECT_TRUE(value_of("A^B&C", {{"A", true}, {"B", true}, {"C", false}}));
    EXPECT_TRUE(value_of("A|B^C", {{"A", true}, {"B", true}, {"C", true}}));
    EXPECT_FALSE(value_of("!A&B", {{"A", false}, {"B", false}}));
}

TEST(Function, ListsInputsOnce)
{
    EXPECT_EQ(Function::parse("B&A|B").inputs(), (std::vector<std::string>{"A", "B"}));
    EXPECT_FALSE(Function::parse("A").constant());
}

TEST(Function, GarbledTextIsQuoted)
{
    for (const std::string text : {"A &", "A $ B", "", "(A", "A B", "2", "A'"}) {
        const auto message = message_of(text);
        EXPECT_NE(message.find("\"" + text + "\""), std::string::npos) << text << ": " << message;
    }
}

TEST(Function, MissingInputFails)
{
    EXPECT_THROW(value_of("A&B", {{"A", true}}), Error);
}

TEST(Function, UnparsedFunctionFails)
{
    EXPECT_THROW(Function().liberty(), Error);
}

TEST(Function, WritesLiberty)
{
    EXPECT_EQ(Function::parse("!A").liberty(), "(!A)");
    EXPECT_EQ(Function::parse("A").liberty(), "A");
    EXPECT_EQ(Function::parse("1'b1").liberty(), "1");
    EXPECT_EQ(Function::parse("1'b0").liberty(), "0");
    EXPECT_EQ(Function::parse("(A&B)|!C").liberty(), "((A&B)|(!C))");
}

TEST(Function, WritesVerilog)
{
    EXPECT_EQ(Function::parse("!A").verilog(), "~A");
    EXPECT_EQ(Function::parse("A").verilog(), "A");
    EXPECT_EQ(Function::parse("1").verilog(), "1'b1");
    EXPECT_EQ(Function::parse("0").verilog(), "1'b0");
    EXPECT_EQ(Function::parse("(A&B)|!C").verilog(), "((A & B) | ~C)");
}

TEST(SideStates, SingleInputHasOneEmptyState)
{
    const auto states = characteriser::side_states(Function::parse("!A"), "A");
    ASSERT_EQ(states.size(), 1u);
    EXPECT_TRUE(states[0].empty());
}

TEST(SideStates, AndNeedsTheOtherInputHigh)
{
    const auto states = characteriser::side_states(Function::parse("A&B"), "A");
    EXPECT_EQ(states, (std::vector<State>{{{"B", true}}}));
}

TEST(SideStates, XorHasBothStates)
{
    const auto states = characteriser::side_states(Function::parse("A^B"), "A");
    EXPECT_EQ(states, (std::vector<State>{{{"B", false}}, {{"B", true}}}));
}

TEST(SideStates, CountsWithTheFirstNameMostSignificant)
{
    const auto states = characteriser::side_states(Function::parse("A^B^C"), "B");
    EXPECT_EQ(states, (std::vector<State>{{{"A", false}, {"C", false}},
                                          {{"A", false}, {"C", true}},
                                          {{"A", true}, {"C", false}},
                                          {{"A", true}, {"C", true}}}));
}

TEST(Sense, FollowsTheFunction)
{
    EXPECT_EQ(characteriser::sense(Function::parse("!A"), "A"), Sense::negative_unate);
    EXPECT_EQ(characteriser::sense(Function::parse("A"), "A"), Sense::positive_unate);
    EXPECT_EQ(characteriser::sense(Function::parse("A^B"), "A"), Sense::non_unate);
    EXPECT_EQ(characteriser::liberty_name(Sense::negative_unate), "negative_unate");
}

TEST(Sense, UnknownPinFails)
{
    EXPECT_THROW(characteriser::sense(Function::parse("A"), "B"), Error);
    EXPECT_THROW(characteriser::side_states(Function::parse("A"), "B"), Error);
}

TEST(Sense, PinWithoutEffectFails)
{
    EXPECT_THROW(characteriser::sense(Function::parse("A|!A"), "A"), Error);
}

TEST(Slowest, PicksTheLargestDelay)
{
    EXPECT_EQ(characteriser::slowest({1.0, 2.0}), 1u);
    EXPECT_EQ(characteriser::slowest({2.0, 1.0}), 0u);
    EXPECT_EQ(characteriser::slowest({1.0, 3.0, 2.0}), 1u);
    EXPECT_EQ(characteriser::slowest({2.0, 2.0}), 0u);
}

TEST(Slowest, EmptyOrNanFails)
{
    EXPECT_THROW(characteriser::slowest({}), Error);
    EXPECT_THROW(characteriser::slowest({1.0, std::nan("")}), Error);
}

}  // namespace
