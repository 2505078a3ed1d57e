#include <gtest/gtest.h>

#include <cstdlib>
#include <map>
#include <string>
#include <vector>

#include "case_files.hpp"
#include "ixtrak/geom/error.hpp"
#include "ixtrak/geom/rules.hpp"

namespace ixtrak::geom {
namespace {

using test::case_file;
using test::expect_starts_with;

const std::string written_in = "cells/rules.toml";

using Files = std::map<std::string, KitFile>;
using Sources = std::map<std::string, RuleSource>;

std::string rules_case(const std::string& name)
{
    return case_file("rules/" + name);
}

Files magic_file(const std::string& name)
{
    return {{"tech", KitFile{rules_case(name), RuleFormat::magic}}};
}

Files klayout_file(const std::string& name)
{
    return {{"deck", KitFile{rules_case(name), RuleFormat::klayout}}};
}

RuleSource source(const std::string& file, const std::string& name, std::size_t line = 7)
{
    RuleSource source;
    source.file = file;
    source.name = name;
    source.line = line;
    return source;
}

std::string load_error(const Files& files, const Sources& sources)
{
    try {
        RuleSet::load(files, sources, written_in);
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

void expect_holds(const std::string& text, const std::string& part)
{
    EXPECT_NE(text.find(part), std::string::npos) << "'" << text << "' does not hold '" << part
                                                  << "'";
}

TEST(RuleSet, ReadsMagicStatements)
{
    const std::string path = rules_case("basic.tech");
    const RuleSet rules = RuleSet::load(magic_file("basic.tech"),
                                        {{"poly.1a", source("tech", "poly.1a")},
                                         {"poly.4", source("tech", "poly.4")},
                                         {"poly.5", source("tech", "poly.5")},
                                         {"poly.6", source("tech", "poly.6")},
                                         {"met1.3b", source("tech", "met1.3b")}},
                                        written_in);

    EXPECT_EQ(rules.at("poly.1a"), 150);
    EXPECT_EQ(rules.at("poly.4"), 75);
    EXPECT_EQ(rules.at("poly.5"), 55);
    EXPECT_EQ(rules.at("poly.6"), 300);
    EXPECT_EQ(rules.at("met1.3b"), 280);
    EXPECT_EQ(rules.entry("poly.1a").where, path + ":19");
    EXPECT_EQ(rules.entry("poly.4").where, path + ":20");
    EXPECT_EQ(rules.entry("poly.5").where, path + ":25");
    EXPECT_EQ(rules.names(),
              (std::vector<std::string>{"met1.3b", "poly.1a", "poly.4", "poly.5", "poly.6"}));
}

TEST(RuleSet, ReadsLimitInMessage)
{
    const RuleSet rules =
        RuleSet::load(magic_file("basic.tech"), {{"LU.2", source("tech", "LU.2")}}, written_in);

    EXPECT_EQ(rules.at("LU.2"), 15000);
    EXPECT_EQ(rules.entry("LU.2").where, rules_case("basic.tech") + ":46");
}

TEST(RuleSet, MessageWithoutValueFails)
{
    const std::string message =
        load_error(magic_file("basic.tech"), {{"li.6", source("tech", "li.6")}});

    expect_starts_with(message, written_in + ":7: rule li.6: ");
    expect_holds(message, "rule li.6 has no value at " + rules_case("basic.tech") + ":43");
}

TEST(RuleSet, KeywordWithoutValuePositionFails)
{
    const std::string message =
        load_error(magic_file("basic.tech"), {{"licon.1c", source("tech", "licon.1c")}});

    expect_starts_with(message, rules_case("basic.tech") + ":42: ");
    expect_holds(message, "keyword area is not read");
}

TEST(RuleSet, ReadsKlayoutOutputs)
{
    const std::string path = rules_case("basic.drc");
    const RuleSet rules = RuleSet::load(klayout_file("basic.drc"),
                                        {{"difftap.3", source("deck", "difftap.3")},
                                         {"npc.1", source("deck", "npc.1")},
                                         {"m1.4a", source("deck", "m1.4a")},
                                         {"licon.2", source("deck", "licon.2")}},
                                        written_in);

    EXPECT_EQ(rules.at("difftap.3"), 270);
    EXPECT_EQ(rules.at("npc.1"), 270);
    EXPECT_EQ(rules.at("m1.4a"), 5);
    EXPECT_EQ(rules.at("licon.2"), 170);
    EXPECT_EQ(rules.entry("difftap.3").where, path + ":2");
    EXPECT_EQ(rules.entry("licon.2").where, path + ":7");
}

TEST(RuleSet, LongerNameNeverAnswersShorter)
{
    const std::string message =
        load_error(klayout_file("m1_4a_only.drc"), {{"m1.4", source("deck", "m1.4")}});

    expect_holds(message, "kit rule m1.4 is not in " + rules_case("m1_4a_only.drc"));
}

TEST(RuleSet, OutputWithoutNumberHasNoValue)
{
    const std::string message =
        load_error(klayout_file("m1_4_no_number.drc"), {{"m1.4", source("deck", "m1.4")}});

    expect_holds(message, "rule m1.4 has no value at " + rules_case("m1_4_no_number.drc") + ":1");
}

TEST(RuleSet, AbsentRuleFailsNamingIt)
{
    const std::string message =
        load_error(magic_file("basic.tech"), {{"poly.99", source("tech", "poly.99", 12)}});

    expect_starts_with(message, written_in + ":12: rule poly.99: ");
    expect_holds(message, "kit rule poly.99 is not in " + rules_case("basic.tech"));
}

TEST(RuleSet, GarbledValueFailsAtItsLine)
{
    const std::string message =
        load_error(magic_file("garbled_value.tech"), {{"poly.2", source("tech", "poly.2")}});

    expect_starts_with(message, rules_case("garbled_value.tech") + ":3: ");
    expect_holds(message, "2l0");
}

TEST(RuleSet, GarbledValueOfOtherRuleIsNotRead)
{
    const RuleSet rules = RuleSet::load(magic_file("garbled_value.tech"),
                                        {{"poly.1a", source("tech", "poly.1a")}}, written_in);

    EXPECT_EQ(rules.at("poly.1a"), 150);
}

TEST(RuleSet, OpenQuoteOfRequestedRuleFails)
{
    const std::string message =
        load_error(magic_file("open_quote.tech"), {{"poly.11", source("tech", "poly.11")}});

    expect_starts_with(message, rules_case("open_quote.tech") + ":3: ");
    expect_holds(message, "quote is not closed");
}

TEST(RuleSet, OpenQuoteOfOtherRuleIsSkipped)
{
    const RuleSet rules = RuleSet::load(magic_file("open_quote.tech"),
                                        {{"poly.1a", source("tech", "poly.1a")}}, written_in);

    EXPECT_EQ(rules.at("poly.1a"), 150);
}

TEST(RuleSet, FileWithoutDrcSectionFails)
{
    const std::string path = rules_case("no_drc_section.tech");
    const std::string message =
        load_error(magic_file("no_drc_section.tech"), {{"poly.1a", source("tech", "poly.1a")}});

    expect_starts_with(message, path + ": ");
    expect_holds(message, "no drc section");
}

TEST(RuleSet, DrcSectionWithoutEndFails)
{
    const std::string message =
        load_error(magic_file("open_drc_section.tech"), {{"poly.1a", source("tech", "poly.1a")}});

    expect_starts_with(message, rules_case("open_drc_section.tech") + ":1: ");
}

TEST(RuleSet, GarbledOutputOfRequestedRuleFails)
{
    const std::string message =
        load_error(klayout_file("basic.drc"), {{"poly.1a", source("deck", "poly.1a")}});

    expect_starts_with(message, rules_case("basic.drc") + ":6: ");
    expect_holds(message, "poly.1a");
}

TEST(RuleSet, GarbledOutputOfOtherRuleIsSkipped)
{
    const RuleSet rules = RuleSet::load(klayout_file("basic.drc"),
                                        {{"licon.2", source("deck", "licon.2")}}, written_in);

    EXPECT_EQ(rules.at("licon.2"), 170);
}

TEST(RuleSet, ConflictingMagicValuesFailInBothOrders)
{
    for (const char* name : {"conflict.tech", "conflict_reversed.tech"}) {
        const std::string path = rules_case(name);
        const std::string message =
            load_error(magic_file(name), {{"poly.8", source("tech", "poly.8")}});

        expect_starts_with(message, written_in + ":7: rule poly.8: ");
        expect_holds(message, "130 at " + path + ":");
        expect_holds(message, "110 at " + path + ":");
        expect_holds(message, "name a message");
    }
}

TEST(RuleSet, ConflictingKlayoutValuesFailInBothOrders)
{
    for (const char* name : {"conflict.drc", "conflict_reversed.drc"}) {
        const std::string path = rules_case(name);
        const std::string message =
            load_error(klayout_file(name), {{"difftap.3", source("deck", "difftap.3")}});

        expect_starts_with(message, written_in + ":7: rule difftap.3: ");
        expect_holds(message, "270 at " + path + ":");
        expect_holds(message, "300 at " + path + ":");
    }
}

TEST(RuleSet, MessagePicksStatementInBothOrders)
{
    for (const char* name : {"conflict.tech", "conflict_reversed.tech"}) {
        RuleSource standard = source("tech", "poly.8");
        standard.message = "poly overhang of transistor";
        RuleSource core = source("tech", "poly.8");
        core.message = "poly overhang of SRAM core transistor";

        const RuleSet rules = RuleSet::load(magic_file(name),
                                            {{"poly.8", standard}, {"poly.8.core", core}},
                                            written_in);

        EXPECT_EQ(rules.at("poly.8"), 130) << name;
        EXPECT_EQ(rules.at("poly.8.core"), 110) << name;
    }
}

TEST(RuleSet, MessageMatchingNothingFails)
{
    RuleSource overhang = source("tech", "poly.8");
    overhang.message = "poly overhang";
    const std::string message = load_error(magic_file("conflict.tech"), {{"poly.8", overhang}});

    expect_holds(message, "kit rule poly.8 with message 'poly overhang' is not in "
                              + rules_case("conflict.tech"));
}

TEST(RuleSet, MessageInKlayoutDeckFails)
{
    RuleSource spacing = source("deck", "difftap.3");
    spacing.message = "min. difftap spacing";
    const std::string message = load_error(klayout_file("basic.drc"), {{"difftap.3", spacing}});

    expect_starts_with(message, written_in + ":7: rule difftap.3: ");
    expect_holds(message, "only in a Magic file");
}

TEST(RuleSet, MatchesWholeNameInParentheses)
{
    const std::string message =
        load_error(magic_file("basic.tech"), {{"licon.9", source("tech", "licon.9")}});

    expect_holds(message, "kit rule licon.9 is not in " + rules_case("basic.tech"));
}

TEST(RuleSet, LessSubtractsOtherRule)
{
    const std::string path = rules_case("basic.tech");
    RuleSource sum = source("tech", "licon.9 + psdm.5a");
    sum.less = "psdm.5a";

    const RuleSet rules = RuleSet::load(magic_file("basic.tech"),
                                        {{"licon.9", sum}, {"psdm.5a", source("tech", "psd.5a")}},
                                        written_in);

    EXPECT_EQ(rules.at("licon.9"), 110);
    EXPECT_EQ(rules.at("psdm.5a"), 125);
    EXPECT_EQ(rules.entry("licon.9").where, path + ":38 less " + path + ":40");
}

TEST(RuleSet, LessOfAbsentRuleFails)
{
    RuleSource sum = source("tech", "licon.9 + psdm.5a", 9);
    sum.less = "psdm.5a";
    const std::string message = load_error(magic_file("basic.tech"), {{"licon.9", sum}});

    expect_starts_with(message, written_in + ":9: rule licon.9: ");
    expect_holds(message, "less rule psdm.5a is not in the rule set");
}

TEST(RuleSet, LessWithLessOfItsOwnFails)
{
    RuleSource sum = source("tech", "licon.9 + psdm.5a");
    sum.less = "psdm.5a";
    RuleSource implant = source("tech", "psd.5a");
    implant.less = "poly.6";
    const std::string message = load_error(
        magic_file("basic.tech"),
        {{"licon.9", sum}, {"psdm.5a", implant}, {"poly.6", source("tech", "poly.6")}});

    expect_starts_with(message, written_in + ":7: rule licon.9: ");
    expect_holds(message, "less rule psdm.5a has a less of its own");
}

TEST(RuleSet, LessWithoutPositiveResultFails)
{
    RuleSource implant = source("tech", "psd.5a");
    implant.less = "licon.9";
    const std::string message = load_error(
        magic_file("basic.tech"),
        {{"psdm.5a", implant}, {"licon.9", source("tech", "licon.9 + psdm.5a")}});

    expect_starts_with(message, written_in + ":7: rule psdm.5a: ");
    expect_holds(message, "125 less 235");
}

TEST(RuleSet, ValueBelowOneNanometreFails)
{
    const std::string message =
        load_error(klayout_file("below_one_nm.drc"), {{"m1.4a", source("deck", "m1.4a")}});

    expect_starts_with(message, rules_case("below_one_nm.drc") + ":1: ");
    expect_holds(message, "0.0005um");
}

TEST(RuleSet, MissingFileFailsNamingPath)
{
    const std::string path = rules_case("no_such_file.tech");
    const std::string message = load_error({{"tech", KitFile{path, RuleFormat::magic}}},
                                           {{"poly.1a", source("tech", "poly.1a")}});

    expect_starts_with(message, path + ": ");
}

TEST(RuleSet, UnknownFileKeyFails)
{
    const std::string message =
        load_error(magic_file("basic.tech"), {{"poly.1a", source("drc", "poly.1a", 11)}});

    expect_starts_with(message, written_in + ":11: rule poly.1a: ");
    expect_holds(message, "'drc'");
}

TEST(RuleSet, UnknownRuleFailsNamingIt)
{
    const RuleSet rules = RuleSet::load(magic_file("basic.tech"),
                                        {{"poly.1a", source("tech", "poly.1a")}}, written_in);

    EXPECT_TRUE(rules.contains("poly.1a"));
    EXPECT_FALSE(rules.contains("poly.7"));
    try {
        rules.at("poly.7");
        FAIL() << "at() accepted an unknown rule";
    } catch (const Error& error) {
        EXPECT_EQ(std::string(error.what()), "rule poly.7 is not in the rule set of " + written_in);
    }
}

std::string kit_path(const std::string& file)
{
    return std::string(std::getenv("PDK_ROOT")) + "/sky130A/libs.tech/" + file;
}

TEST(RuleSet, KitMagicRules)
{
    if (std::getenv("PDK_ROOT") == nullptr) {
        GTEST_SKIP() << "PDK_ROOT is not set; the kit Magic rules were not read";
    }
    RuleSource overhang = source("tech", "poly.8");
    overhang.message = "poly overhang of transistor";

    const RuleSet rules =
        RuleSet::load({{"tech", KitFile{kit_path("magic/sky130A.tech"), RuleFormat::magic}}},
                      {{"poly.4", source("tech", "poly.4")},
                       {"poly.5", source("tech", "poly.5")},
                       {"poly.6", source("tech", "poly.6")},
                       {"poly.7", source("tech", "poly.7")},
                       {"poly.8", overhang},
                       {"licon.14", source("tech", "licon.14")},
                       {"m1.4", source("tech", "met1.4")},
                       {"m1.5", source("tech", "met1.5")},
                       {"LU.2", source("tech", "LU.2")},
                       {"LU.3", source("tech", "LU.3")}},
                      written_in);

    EXPECT_EQ(rules.at("poly.4"), 75);
    EXPECT_EQ(rules.at("poly.5"), 55);
    EXPECT_EQ(rules.at("poly.6"), 300);
    EXPECT_EQ(rules.at("poly.7"), 250);
    EXPECT_EQ(rules.at("poly.8"), 130);
    EXPECT_EQ(rules.at("licon.14"), 190);
    EXPECT_EQ(rules.at("m1.4"), 30);
    EXPECT_EQ(rules.at("m1.5"), 60);
    EXPECT_EQ(rules.at("LU.2"), 15000);
    EXPECT_EQ(rules.at("LU.3"), 15000);
}

TEST(RuleSet, KitKlayoutRules)
{
    if (std::getenv("PDK_ROOT") == nullptr) {
        GTEST_SKIP() << "PDK_ROOT is not set; the kit KLayout rules were not read";
    }
    const RuleSet rules = RuleSet::load(
        {{"drc", KitFile{kit_path("klayout/drc/sky130A_mr.drc"), RuleFormat::klayout}},
         {"lydrc", KitFile{kit_path("klayout/drc/sky130A.lydrc"), RuleFormat::klayout}}},
        {{"difftap.3", source("drc", "difftap.3")},
         {"npc.1", source("drc", "npc.1")},
         {"licon.15", source("lydrc", "licon.15")}},
        written_in);

    EXPECT_EQ(rules.at("difftap.3"), 270);
    EXPECT_EQ(rules.at("npc.1"), 270);
    EXPECT_EQ(rules.at("licon.15"), 100);
}

TEST(RuleSet, KitKlayoutM1_4HasNoValue)
{
    if (std::getenv("PDK_ROOT") == nullptr) {
        GTEST_SKIP() << "PDK_ROOT is not set; the kit KLayout deck was not read";
    }
    const std::string path = kit_path("klayout/drc/sky130A_mr.drc");
    const std::string message = load_error({{"drc", KitFile{path, RuleFormat::klayout}}},
                                           {{"m1.4", source("drc", "m1.4")}});

    expect_holds(message, "rule m1.4 has no value at " + path + ":");
}

}  // namespace
}  // namespace ixtrak::geom
