#include <gtest/gtest.h>

#include <string>

#include "ixtrak/geom/error.hpp"
#include "ixtrak/geom/mag_writer.hpp"

namespace ixtrak::geom {
namespace {

// one nfet: a 1.0 by 0.5 diffusion crossed by a 0.15 gate, contacted on the left
Cell nfet_cell(bool standard_cell)
{
    Cell cell("nfet");
    cell.add("diff.drawing", Rect::make(0, 0, 1000, 500));
    cell.add("poly.drawing", Rect::make(400, -200, 550, 700));
    cell.add("nsdm.drawing", Rect::make(-200, -200, 1200, 700));
    cell.add("licon1.drawing", Rect::make(100, 100, 270, 270));
    cell.add("li1.drawing", Rect::make(100, 20, 270, 350));
    if (standard_cell)
        cell.add("areaid.standardc", Rect::make(-200, -200, 1200, 700));
    return cell;
}

std::string section(const std::string& text, const std::string& type)
{
    const std::string head = "<< " + type + " >>\n";
    const auto start = text.find(head);
    if (start == std::string::npos)
        return "";
    const auto body = start + head.size();
    return text.substr(body, text.find("<<", body) - body);
}

std::string mag_error(const Cell& cell)
{
    try {
        mag_text(cell, {});
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

TEST(MagWriter, DerivesDeviceAndContactTypes)
{
    const std::string text = mag_text(nfet_cell(false), {});

    // internal units of 5 nm
    EXPECT_EQ(section(text, "nmos"), "rect 80 0 110 100\n");
    EXPECT_EQ(section(text, "ndiffc"), "rect 20 20 54 54\n");
    EXPECT_EQ(section(text, "poly"), "rect 80 -40 110 0\nrect 80 100 110 140\n");
    EXPECT_EQ(section(text, "locali"), "rect 20 4 54 20\nrect 20 54 54 70\n");
    EXPECT_EQ(section(text, "scnmos"), "");
    EXPECT_EQ(section(text, "ndiff"),
              "rect 0 0 80 20\nrect 110 0 200 100\nrect 0 20 20 54\nrect 54 20 80 54\nrect 0 54 80 100\n");
    EXPECT_NE(text.find("string MASKHINTS_NSDM -40 -40 240 140\n"), std::string::npos);
}

TEST(MagWriter, StandardCellMarkerGivesStandardCellDevices)
{
    const std::string text = mag_text(nfet_cell(true), {});
    EXPECT_EQ(section(text, "scnmos"), "rect 80 0 110 100\n");
    EXPECT_EQ(section(text, "nmos"), "");
    EXPECT_NE(text.find("string MASKHINTS_STDCELL -40 -40 240 140\n"), std::string::npos);
}

TEST(MagWriter, ShapesWithoutAMagicTypeFail)
{
    Cell bare = nfet_cell(false);
    bare.add("psdm.drawing", Rect::make(900, 0, 1200, 700));
    EXPECT_NE(mag_error(bare).find("both implants"), std::string::npos);

    Cell open("open");
    open.add("diff.drawing", Rect::make(0, 0, 1000, 500));
    EXPECT_NE(mag_error(open).find("without an implant"), std::string::npos);

    Cell floating = nfet_cell(false);
    floating.add("licon1.drawing", Rect::make(700, 1000, 870, 1170));
    floating.add("li1.drawing", Rect::make(700, 1000, 870, 1170));
    EXPECT_NE(mag_error(floating).find("licon on no diffusion or poly"), std::string::npos);

    Cell bare_contact("bare");
    bare_contact.add("diff.drawing", Rect::make(0, 0, 1000, 500));
    bare_contact.add("nsdm.drawing", Rect::make(-200, -200, 1200, 700));
    bare_contact.add("licon1.drawing", Rect::make(100, 100, 270, 270));
    EXPECT_NE(mag_error(bare_contact).find("licon outside li1"), std::string::npos);

    Cell upper = nfet_cell(false);
    upper.add("met2.drawing", Rect::make(0, 0, 500, 500));
    EXPECT_NE(mag_error(upper).find("met2.drawing"), std::string::npos);
}

TEST(MagWriter, LabelsBecomeNumberedPorts)
{
    Cell cell = nfet_cell(false);
    cell.add("li1.pin", Rect::make(100, 20, 270, 350));
    cell.add("li1.label", Label{"S", 185, 185});
    cell.add("met1.drawing", Rect::make(0, 600, 1000, 900));
    cell.add("met1.pin", Rect::make(0, 600, 1000, 900));
    cell.add("met1.label", Label{"VGND", 500, 750});

    const std::string text = mag_text(cell, {{"VGND", "ground", "bidirectional"}, {"S", "signal", "input"}});
    EXPECT_EQ(section(text, "labels"),
              "flabel locali s 20 4 54 70 0 FreeSans 160 0 0 0 S\nport 2 nsew signal input\n"
              "flabel metal1 s 0 120 200 180 0 FreeSans 160 0 0 0 VGND\nport 1 nsew ground bidirectional\n");
}

TEST(MagWriter, LabelGoesToTheShapeCentredOnIt)
{
    // a bus whose centre lies on a column of the same pin, drawn in both orders
    const Rect column = Rect::make(100, 20, 270, 700);
    const Rect bus = Rect::make(-400, 500, 770, 670);
    for (const bool column_first : {true, false}) {
        Cell cell = nfet_cell(false);
        cell.add("li1.drawing", bus);
        cell.add("li1.pin", column_first ? column : bus);
        cell.add("li1.pin", column_first ? bus : column);
        cell.add("li1.label", Label{"S", 185, 585});
        cell.add("li1.label", Label{"S", 185, 360});
        const std::string text = mag_text(cell, {{"S", "signal", "output"}});
        EXPECT_NE(section(text, "labels").find("flabel locali s -80 100 154 134 0 FreeSans 160 0 0 0 S"),
                  std::string::npos);
        EXPECT_NE(section(text, "labels").find("flabel locali s 20 4 54 140 0 FreeSans 160 0 0 0 S"),
                  std::string::npos);
    }
}

TEST(MagWriter, LabelHalfAGridStepOffTheCentre)
{
    // a widening from 1.095 to 1.95 has its centre at 1.5225, so its label sits at 1.52,
    // which also lies on a drain column of the same pin
    const Rect column = Rect::make(100, 20, 270, 2120);
    const Rect widening = Rect::make(-400, 1095, 770, 1950);
    for (const bool column_first : {true, false}) {
        Cell cell = nfet_cell(false);
        cell.add("li1.drawing", widening);
        cell.add("li1.drawing", column);
        cell.add("li1.pin", column_first ? column : widening);
        cell.add("li1.pin", column_first ? widening : column);
        cell.add("li1.label", Label{"S", 185, 1520});
        cell.add("li1.label", Label{"S", 185, 1070});
        const std::string labels = section(mag_text(cell, {{"S", "signal", "output"}}), "labels");
        EXPECT_NE(labels.find("flabel locali s -80 219 154 390 0 FreeSans 160 0 0 0 S"), std::string::npos) << labels;
        EXPECT_NE(labels.find("flabel locali s 20 4 54 424 0 FreeSans 160 0 0 0 S"), std::string::npos) << labels;
    }
}

TEST(MagWriter, LabelWithoutPinAndPinWithoutLabelFail)
{
    Cell stray = nfet_cell(false);
    stray.add("li1.label", Label{"S", 185, 185});
    EXPECT_NE(mag_error(stray).find("lies on no li1.pin"), std::string::npos);

    Cell silent = nfet_cell(false);
    silent.add("li1.pin", Rect::make(100, 20, 270, 350));
    EXPECT_NE(mag_error(silent).find("carries no label"), std::string::npos);
}

TEST(MagWriter, BoundaryAndProperties)
{
    Cell cell = nfet_cell(true);
    cell.add("prBoundary.boundary", Rect::make(-200, -200, 1200, 700));
    const std::string text = mag_text(cell, {}, {{"LEFsite", "ixtrak_15t"}});
    EXPECT_NE(text.find("string FIXED_BBOX -40 -40 240 140\n"), std::string::npos);
    EXPECT_NE(text.find("string LEFsite ixtrak_15t\n<< end >>\n"), std::string::npos);

    cell.add("prBoundary.boundary", Rect::make(1200, -200, 1300, 0));
    EXPECT_NE(mag_error(cell).find("prBoundary"), std::string::npos);
}

}  // namespace
}  // namespace ixtrak::geom
