#pragma once

#include <cstddef>
#include <map>
#include <string>
#include <vector>

namespace ixtrak::geom {

struct GdsLayer {
    int layer;
    int datatype;
};

class LayerMap {
public:
    static LayerMap load(const std::string& lyp_path);

    const GdsLayer& at(const std::string& name) const;
    bool contains(const std::string& name) const;
    const std::string& source() const;
    std::size_t size() const;
    std::vector<std::string> names() const;

private:
    LayerMap(std::string source, std::map<std::string, GdsLayer> layers);

    std::string source_;
    std::map<std::string, GdsLayer> layers_;
};

}  // namespace ixtrak::geom
