#pragma once

#include <cstddef>
#include <map>
#include <memory>
#include <string>
#include <vector>

namespace ixtrak::characteriser {

enum class Sense { positive_unate, negative_unate, non_unate };

class Function {
public:
    // Liberty or Verilog syntax, with not binding tightest, then and, xor and or
    static Function parse(const std::string& text);

    bool evaluate(const std::map<std::string, bool>& inputs) const;
    std::vector<std::string> inputs() const;
    bool constant() const;
    std::string liberty() const;
    std::string verilog() const;

private:
    struct Node;
    std::shared_ptr<const Node> root;
};

// other inputs sorted by name, counted up in binary with the first name as the most significant bit
std::vector<std::map<std::string, bool>> side_states(const Function& function, const std::string& pin);

Sense sense(const Function& function, const std::string& pin);

// largest delay, ties to the lower index
std::size_t slowest(const std::vector<double>& delays);

std::string liberty_name(Sense sense);

}  // namespace ixtrak::characteriser
