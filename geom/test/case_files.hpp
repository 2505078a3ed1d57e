#pragma once

#include <gtest/gtest.h>

#include <string>

namespace ixtrak::geom::test {

inline std::string case_file(const std::string& name)
{
    return std::string(IXTRAK_SOURCE_DIR) + "/tests/cases/geom/" + name;
}

inline void expect_starts_with(const std::string& text, const std::string& prefix)
{
    EXPECT_EQ(text.compare(0, prefix.size(), prefix), 0) << "'" << text << "' does not start with '"
                                                         << prefix << "'";
}

}  // namespace ixtrak::geom::test
