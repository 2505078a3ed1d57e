#pragma once

#include <cstddef>
#include <map>
#include <string>
#include <vector>

#include "ixtrak/geom/units.hpp"

namespace ixtrak::geom {

enum class RuleFormat {
    magic,    // DRC section of a Magic technology file: "... VALUE ... \"text < %d (NAME)\""
    klayout,  // KLayout DRC deck: .output("NAME", "NAME : text : VALUEum")
};

struct KitFile {
    std::string path;
    RuleFormat format;
};

// where one rule of the set is read; written in a project file at `line`
struct RuleSource {
    std::string file;     // key of a KitFile
    std::string name;     // the kit's own name, matched exactly ("met1.4" for the set's m1.4)
    std::string message;  // optional: the Magic message text before " <" that picks one statement
    std::string less;     // optional: another rule of the set whose value is subtracted
    std::size_t line = 0;
};

struct RuleValue {
    Coord nm;
    std::string where;  // FILE:LINE of the statement the value came from
};

class RuleSet {
public:
    // every file is read and every source resolved here; written_in names the file of the sources
    static RuleSet load(const std::map<std::string, KitFile>& files,
                        const std::map<std::string, RuleSource>& sources,
                        const std::string& written_in);

    Coord at(const std::string& name) const;  // throws Error naming the rule when absent
    const RuleValue& entry(const std::string& name) const;
    bool contains(const std::string& name) const;
    std::vector<std::string> names() const;

private:
    std::map<std::string, RuleValue> values_;
    std::string written_in_;
};

}  // namespace ixtrak::geom
