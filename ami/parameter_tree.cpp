// AMI parameter strings
#include "parameter_tree.h"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <stdexcept>

namespace majolica {

namespace {

class Reader {
public:
    explicit Reader(const std::string& text) : text_(text) {}

    ParameterNode branch() {
        skip_space();
        expect('(');
        ParameterNode node;
        node.name = atom();
        if (node.name.empty())
            fail("a parameter has no name");
        while (true) {
            skip_space();
            if (at_end())
                fail("the text ends inside (" + node.name);
            if (text_[position_] == ')') {
                ++position_;
                return node;
            }
            if (text_[position_] == '(')
                node.children.push_back(branch());
            else
                node.values.push_back(atom());
        }
    }

    void finish() {
        skip_space();
        if (!at_end())
            fail("text follows the closing parenthesis of the root");
    }

private:
    bool at_end() const { return position_ >= text_.size(); }

    void skip_space() {
        while (!at_end() && std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
    }

    void expect(char wanted) {
        if (at_end() || text_[position_] != wanted)
            fail(std::string("expected '") + wanted + "'");
        ++position_;
    }

    std::string atom() {
        skip_space();
        if (at_end())
            fail("the text ends where a name or value should be");

        // Take a quoted string whole
        if (text_[position_] == '"') {
            std::size_t close = text_.find('"', position_ + 1);
            if (close == std::string::npos)
                fail("a quoted string is not closed");
            std::string value = text_.substr(position_ + 1, close - position_ - 1);
            position_ = close + 1;
            return value;
        }

        // Take a bare word up to space or a parenthesis
        std::size_t start = position_;
        while (!at_end() && !std::isspace(static_cast<unsigned char>(text_[position_])) &&
               text_[position_] != '(' && text_[position_] != ')' && text_[position_] != '"')
            ++position_;
        return text_.substr(start, position_ - start);
    }

    [[noreturn]] void fail(const std::string& what) const {
        throw std::runtime_error("parameter string, character " + std::to_string(position_) + ": " + what);
    }

    const std::string& text_;
    std::size_t position_ = 0;
};

}  // namespace

const ParameterNode* ParameterNode::child(const std::string& key) const {
    for (const ParameterNode& node : children)
        if (node.name == key)
            return &node;
    return nullptr;
}

ParameterNode parse_parameters(const std::string& text) {
    Reader reader(text);
    ParameterNode root = reader.branch();
    reader.finish();
    return root;
}

ParameterSet::ParameterSet(const ParameterNode& root, const std::vector<std::string>& known) : root_(root) {
    if (!root.values.empty())
        throw std::runtime_error("the root " + root.name + " carries a bare value");

    // Refuse unknown and repeated names, so a misspelt parameter is never ignored
    for (std::size_t index = 0; index < root.children.size(); ++index) {
        const std::string& name = root.children[index].name;
        bool listed = false;
        for (const std::string& key : known)
            listed = listed || key == name;
        if (!listed)
            throw std::runtime_error("unknown parameter " + name);
        for (std::size_t other = 0; other < index; ++other)
            if (root.children[other].name == name)
                throw std::runtime_error("parameter " + name + " is given twice");
    }
}

bool ParameterSet::has(const std::string& key) const { return root_.child(key) != nullptr; }

const ParameterNode& ParameterSet::leaf(const std::string& key) const {
    const ParameterNode* node = root_.child(key);
    if (node == nullptr)
        throw std::runtime_error("parameter " + key + " is missing");
    if (!node->children.empty() || node->values.size() != 1)
        throw std::runtime_error("parameter " + key + " must hold exactly one value");
    return *node;
}

double ParameterSet::number(const std::string& key) const {
    const std::string& text = leaf(key).values[0];
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || end != text.c_str() + text.size() || errno == ERANGE || !std::isfinite(value))
        throw std::runtime_error("parameter " + key + " is not a finite number: \"" + text + "\"");
    return value;
}

long ParameterSet::integer(const std::string& key) const {
    const std::string& text = leaf(key).values[0];
    char* end = nullptr;
    errno = 0;
    long value = std::strtol(text.c_str(), &end, 10);
    if (text.empty() || end != text.c_str() + text.size() || errno == ERANGE)
        throw std::runtime_error("parameter " + key + " is not a whole number: \"" + text + "\"");
    return value;
}

std::string ParameterSet::text(const std::string& key) const { return leaf(key).values[0]; }

}  // namespace majolica
