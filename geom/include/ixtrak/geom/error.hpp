#pragma once

#include <cstddef>
#include <stdexcept>
#include <string>

namespace ixtrak::geom {

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;

    static Error in_file(const std::string& path, const std::string& message)
    {
        return Error(path + ": " + message);
    }

    static Error at_line(const std::string& path, std::size_t line, const std::string& message)
    {
        return Error(path + ":" + std::to_string(line) + ": " + message);
    }
};

}  // namespace ixtrak::geom
