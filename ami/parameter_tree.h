// AMI parameter strings
#pragma once

#include <string>
#include <vector>

namespace majolica {

struct ParameterNode {
    std::string name;
    std::vector<std::string> values;
    std::vector<ParameterNode> children;

    const ParameterNode* child(const std::string& key) const;
};

// Throws std::runtime_error with the position of the fault in the text
ParameterNode parse_parameters(const std::string& text);

class ParameterSet {
public:
    explicit ParameterSet(const ParameterNode& root, const std::vector<std::string>& known);

    bool has(const std::string& key) const;
    double number(const std::string& key) const;
    long integer(const std::string& key) const;
    std::string text(const std::string& key) const;

private:
    const ParameterNode& leaf(const std::string& key) const;

    const ParameterNode& root_;
};

}  // namespace majolica
