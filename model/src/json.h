// Small JSON reader for the parameter files
#pragma once

#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace bdq {

class Json {
public:
    enum class Kind { null, boolean, number, string, array, object };

    static Json parse(const std::string &text);
    static Json read_file(const std::string &path);

    Kind kind = Kind::null;
    bool flag = false;
    double number = 0.0;
    std::string text;
    std::vector<Json> items;
    std::map<std::string, Json> members;

    // errors name the key path
    std::string path = "$";
    const Json &at(const std::string &key) const;
    const Json *find(const std::string &key) const;
    const Json &at(size_t index) const;
    double as_number() const;
    int as_int() const;
    const std::string &as_string() const;
    std::vector<double> as_numbers() const;
    std::vector<double> as_numbers(size_t length) const;
    std::vector<std::vector<double>> as_table(size_t rows) const;
    size_t size() const;
};

}
