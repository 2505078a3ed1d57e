#pragma once

#include <string>

namespace ixtrak::geom::test {

inline std::string case_file(const std::string& name)
{
    return std::string(IXTRAK_SOURCE_DIR) + "/tests/cases/geom/" + name;
}

}  // namespace ixtrak::geom::test
