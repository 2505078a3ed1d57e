#include "ixtrak/char/function.hpp"

#include <cctype>
#include <cmath>
#include <set>
#include <utility>

#include "ixtrak/geom/error.hpp"

namespace ixtrak::characteriser {

namespace {

using geom::Error;

bool identifier_start(char c)
{
    return std::isalpha(static_cast<unsigned char>(c)) || c == '_';
}

bool identifier_part(char c)
{
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
}

// a default-constructed function has no tree
template <typename Pointer>
const auto& parsed(const Pointer& root)
{
    if (!root)
        throw Error("function used before it was parsed");
    return *root;
}

}  // namespace

struct Function::Node {
    enum class Kind { constant, input, negation, conjunction, exclusion, disjunction };
    using Pointer = std::shared_ptr<const Node>;

    Kind kind = Kind::constant;
    bool value = false;
    std::string name;
    Pointer left;
    Pointer right;

    class Parser;

    static Pointer leaf(Kind kind, bool value, const std::string& name)
    {
        auto node = std::make_shared<Node>();
        node->kind = kind;
        node->value = value;
        node->name = name;
        return node;
    }

    static Pointer branch(Kind kind, Pointer left, Pointer right)
    {
        auto node = std::make_shared<Node>();
        node->kind = kind;
        node->left = std::move(left);
        node->right = std::move(right);
        return node;
    }

    bool evaluate(const std::map<std::string, bool>& inputs, const Function& function) const
    {
        switch (kind) {
        case Kind::constant:
            return value;
        case Kind::input: {
            const auto found = inputs.find(name);
            if (found == inputs.end())
                throw Error("function \"" + function.liberty() + "\": no value given for input " + name);
            return found->second;
        }
        case Kind::negation:
            return !left->evaluate(inputs, function);
        case Kind::conjunction:
            return left->evaluate(inputs, function) && right->evaluate(inputs, function);
        case Kind::exclusion:
            return left->evaluate(inputs, function) != right->evaluate(inputs, function);
        case Kind::disjunction:
            return left->evaluate(inputs, function) || right->evaluate(inputs, function);
        }
        return false;
    }

    void collect(std::set<std::string>& names) const
    {
        if (kind == Kind::input)
            names.insert(name);
        if (left)
            left->collect(names);
        if (right)
            right->collect(names);
    }

    std::string liberty() const
    {
        switch (kind) {
        case Kind::constant:
            return value ? "1" : "0";
        case Kind::input:
            return name;
        case Kind::negation:
            return "(!" + left->liberty() + ")";
        case Kind::conjunction:
            return "(" + left->liberty() + "&" + right->liberty() + ")";
        case Kind::exclusion:
            return "(" + left->liberty() + "^" + right->liberty() + ")";
        case Kind::disjunction:
            return "(" + left->liberty() + "|" + right->liberty() + ")";
        }
        return "";
    }

    std::string verilog() const
    {
        switch (kind) {
        case Kind::constant:
            return value ? "1'b1" : "1'b0";
        case Kind::input:
            return name;
        case Kind::negation:
            return "~" + left->verilog();
        case Kind::conjunction:
            return "(" + left->verilog() + " & " + right->verilog() + ")";
        case Kind::exclusion:
            return "(" + left->verilog() + " ^ " + right->verilog() + ")";
        case Kind::disjunction:
            return "(" + left->verilog() + " | " + right->verilog() + ")";
        }
        return "";
    }
};

class Function::Node::Parser {
public:
    explicit Parser(const std::string& text) : text(text) {}

    Pointer parse()
    {
        skip_space();
        if (position == text.size())
            fail("empty function");
        auto node = disjunction();
        skip_space();
        if (position != text.size())
            fail("unexpected '" + std::string(1, text[position]) + "' at column " +
                 std::to_string(position + 1));
        return node;
    }

private:
    const std::string& text;
    std::size_t position = 0;

    [[noreturn]] void fail(const std::string& message) const
    {
        throw Error("function \"" + text + "\": " + message);
    }

    void skip_space()
    {
        while (position < text.size() && std::isspace(static_cast<unsigned char>(text[position])))
            ++position;
    }

    bool accept(const std::string& operators)
    {
        skip_space();
        if (position < text.size() && operators.find(text[position]) != std::string::npos) {
            ++position;
            return true;
        }
        return false;
    }

    Pointer disjunction()
    {
        auto node = exclusion();
        while (accept("|+"))
            node = branch(Kind::disjunction, node, exclusion());
        return node;
    }

    Pointer exclusion()
    {
        auto node = conjunction();
        while (accept("^"))
            node = branch(Kind::exclusion, node, conjunction());
        return node;
    }

    Pointer conjunction()
    {
        auto node = unary();
        while (accept("&*"))
            node = branch(Kind::conjunction, node, unary());
        return node;
    }

    Pointer unary()
    {
        if (accept("!~"))
            return branch(Kind::negation, unary(), nullptr);
        return primary();
    }

    Pointer primary()
    {
        skip_space();
        if (position == text.size())
            fail("operand missing at the end");

        // parenthesised group
        const std::size_t start = position;
        if (text[position] == '(') {
            ++position;
            auto node = disjunction();
            if (!accept(")"))
                fail("')' missing for the '(' at column " + std::to_string(start + 1));
            return node;
        }

        // input name
        if (identifier_start(text[position])) {
            while (position < text.size() && identifier_part(text[position]))
                ++position;
            return leaf(Kind::input, false, text.substr(start, position - start));
        }

        // constant, read as a whole word so that 10 or 1'b2 fail
        if (std::isdigit(static_cast<unsigned char>(text[position]))) {
            while (position < text.size() && (identifier_part(text[position]) || text[position] == '\''))
                ++position;
            const std::string word = text.substr(start, position - start);
            if (word == "0" || word == "1'b0")
                return leaf(Kind::constant, false, "");
            if (word == "1" || word == "1'b1")
                return leaf(Kind::constant, true, "");
            fail("unknown constant '" + word + "'");
        }

        fail("unexpected '" + std::string(1, text[position]) + "' at column " + std::to_string(position + 1));
    }
};

Function Function::parse(const std::string& text)
{
    Function function;
    function.root = Node::Parser(text).parse();
    return function;
}

bool Function::evaluate(const std::map<std::string, bool>& inputs) const
{
    return parsed(root).evaluate(inputs, *this);
}

std::vector<std::string> Function::inputs() const
{
    std::set<std::string> names;
    parsed(root).collect(names);
    return {names.begin(), names.end()};
}

bool Function::constant() const
{
    return inputs().empty();
}

std::string Function::liberty() const
{
    return parsed(root).liberty();
}

std::string Function::verilog() const
{
    return parsed(root).verilog();
}

std::vector<std::map<std::string, bool>> side_states(const Function& function, const std::string& pin)
{
    std::vector<std::string> others;
    bool found = false;
    for (const auto& name : function.inputs()) {
        if (name == pin)
            found = true;
        else
            others.push_back(name);
    }
    if (!found)
        throw Error("function \"" + function.liberty() + "\": " + pin + " is not an input");

    // cap the enumeration well above the input count of any cell
    if (others.size() > 16)
        throw Error("function \"" + function.liberty() + "\": too many inputs to enumerate");

    std::vector<std::map<std::string, bool>> states;
    const std::size_t count = std::size_t{1} << others.size();
    for (std::size_t code = 0; code < count; ++code) {
        std::map<std::string, bool> state;
        for (std::size_t i = 0; i < others.size(); ++i)
            state[others[i]] = (code >> (others.size() - 1 - i)) & 1u;

        auto trial = state;
        trial[pin] = false;
        const bool low = function.evaluate(trial);
        trial[pin] = true;
        if (function.evaluate(trial) != low)
            states.push_back(state);
    }
    return states;
}

Sense sense(const Function& function, const std::string& pin)
{
    const auto states = side_states(function, pin);
    if (states.empty())
        throw Error("function \"" + function.liberty() + "\": " + pin + " never changes the output");

    bool rises = false;
    bool falls = false;
    for (auto trial : states) {
        trial[pin] = true;
        if (function.evaluate(trial))
            rises = true;
        else
            falls = true;
    }

    if (!falls)
        return Sense::positive_unate;
    if (!rises)
        return Sense::negative_unate;
    return Sense::non_unate;
}

std::size_t slowest(const std::vector<double>& delays)
{
    if (delays.empty())
        throw Error("no delays to choose the slowest side state from");

    std::size_t index = 0;
    for (std::size_t i = 0; i < delays.size(); ++i) {
        if (!std::isfinite(delays[i]))
            throw Error("delay " + std::to_string(i) + " of the side states is not finite");
        if (delays[i] > delays[index])
            index = i;
    }
    return index;
}

std::string liberty_name(Sense sense)
{
    switch (sense) {
    case Sense::positive_unate:
        return "positive_unate";
    case Sense::negative_unate:
        return "negative_unate";
    case Sense::non_unate:
        return "non_unate";
    }
    return "";
}

}  // namespace ixtrak::characteriser
