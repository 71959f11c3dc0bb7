#include "json.h"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace bdq {

namespace {

const char *kind_name(Json::Kind kind)
{
    switch (kind) {
    case Json::Kind::null: return "null";
    case Json::Kind::boolean: return "a boolean";
    case Json::Kind::number: return "a number";
    case Json::Kind::string: return "a string";
    case Json::Kind::array: return "an array";
    case Json::Kind::object: return "an object";
    }
    return "?";
}

class Reader {
public:
    explicit Reader(const std::string &text) : text(text) {}

    Json document()
    {
        Json value = parse_value("$");
        skip_space();
        if (position != text.size())
            fail("text after the end of the document");
        return value;
    }

private:
    const std::string &text;
    size_t position = 0;

    [[noreturn]] void fail(const std::string &what) const
    {
        size_t line = 1, column = 1;
        for (size_t i = 0; i < position && i < text.size(); ++i) {
            if (text[i] == '\n') {
                ++line;
                column = 1;
            } else {
                ++column;
            }
        }
        throw std::runtime_error("JSON syntax error at line " + std::to_string(line) + ", column " +
                                 std::to_string(column) + ": " + what);
    }

    void skip_space()
    {
        while (position < text.size() &&
               (text[position] == ' ' || text[position] == '\t' || text[position] == '\n' || text[position] == '\r'))
            ++position;
    }

    bool take(const char *word)
    {
        size_t length = std::char_traits<char>::length(word);
        if (text.compare(position, length, word) == 0) {
            position += length;
            return true;
        }
        return false;
    }

    Json parse_value(const std::string &path)
    {
        skip_space();
        if (position >= text.size())
            fail("unexpected end of the document");
        Json value;
        value.path = path;
        char c = text[position];
        if (c == '{') {
            value.kind = Json::Kind::object;
            ++position;
            skip_space();
            if (position < text.size() && text[position] == '}') {
                ++position;
                return value;
            }
            for (;;) {
                skip_space();
                if (position >= text.size() || text[position] != '"')
                    fail("expected a key in quotes");
                std::string key = parse_string();
                skip_space();
                if (position >= text.size() || text[position] != ':')
                    fail("expected ':' after a key");
                ++position;
                if (value.members.count(key))
                    fail("key \"" + key + "\" appears twice");
                value.members[key] = parse_value(path + "." + key);
                skip_space();
                if (position < text.size() && text[position] == ',') {
                    ++position;
                    continue;
                }
                if (position < text.size() && text[position] == '}') {
                    ++position;
                    return value;
                }
                fail("expected ',' or '}' in an object");
            }
        }
        if (c == '[') {
            value.kind = Json::Kind::array;
            ++position;
            skip_space();
            if (position < text.size() && text[position] == ']') {
                ++position;
                return value;
            }
            for (;;) {
                value.items.push_back(parse_value(path + "[" + std::to_string(value.items.size()) + "]"));
                skip_space();
                if (position < text.size() && text[position] == ',') {
                    ++position;
                    continue;
                }
                if (position < text.size() && text[position] == ']') {
                    ++position;
                    return value;
                }
                fail("expected ',' or ']' in an array");
            }
        }
        if (c == '"') {
            value.kind = Json::Kind::string;
            value.text = parse_string();
            return value;
        }
        if (take("true")) {
            value.kind = Json::Kind::boolean;
            value.flag = true;
            return value;
        }
        if (take("false")) {
            value.kind = Json::Kind::boolean;
            return value;
        }
        if (take("null"))
            return value;
        if (c == '-' || (c >= '0' && c <= '9')) {
            value.kind = Json::Kind::number;
            value.number = parse_number();
            return value;
        }
        fail(std::string("unexpected character '") + c + "'");
    }

    double parse_number()
    {
        size_t start = position;
        if (text[position] == '-')
            ++position;
        auto digits = [&] {
            size_t first = position;
            while (position < text.size() && text[position] >= '0' && text[position] <= '9')
                ++position;
            return position > first;
        };
        if (!digits())
            fail("a number needs digits");
        if (position < text.size() && text[position] == '.') {
            ++position;
            if (!digits())
                fail("a number needs digits after '.'");
        }
        if (position < text.size() && (text[position] == 'e' || text[position] == 'E')) {
            ++position;
            if (position < text.size() && (text[position] == '+' || text[position] == '-'))
                ++position;
            if (!digits())
                fail("a number needs digits in its exponent");
        }
        std::string literal = text.substr(start, position - start);
        char *end = nullptr;
        double number = std::strtod(literal.c_str(), &end);
        if (end != literal.c_str() + literal.size() || !std::isfinite(number))
            fail("bad number " + literal);
        return number;
    }

    std::string parse_string()
    {
        ++position;
        std::string out;
        while (position < text.size()) {
            char c = text[position++];
            if (c == '"')
                return out;
            if (static_cast<unsigned char>(c) < 0x20)
                fail("control character in a string");
            if (c != '\\') {
                out += c;
                continue;
            }
            if (position >= text.size())
                break;
            char escape = text[position++];
            switch (escape) {
            case '"': out += '"'; break;
            case '\\': out += '\\'; break;
            case '/': out += '/'; break;
            case 'b': out += '\b'; break;
            case 'f': out += '\f'; break;
            case 'n': out += '\n'; break;
            case 'r': out += '\r'; break;
            case 't': out += '\t'; break;
            case 'u': {
                if (position + 4 > text.size())
                    fail("short \\u escape");
                unsigned code = std::stoul(text.substr(position, 4), nullptr, 16);
                position += 4;
                // ASCII only: the parameter files carry names and notes, not text in other scripts
                out += code < 0x80 ? static_cast<char>(code) : '?';
                break;
            }
            default: fail("bad escape in a string");
            }
        }
        fail("unterminated string");
    }
};

}

Json Json::parse(const std::string &text) { return Reader(text).document(); }

Json Json::read_file(const std::string &path)
{
    std::ifstream file(path, std::ios::binary);
    if (!file)
        throw std::runtime_error("cannot open parameter file " + path);
    std::stringstream buffer;
    buffer << file.rdbuf();
    try {
        return parse(buffer.str());
    } catch (const std::runtime_error &error) {
        throw std::runtime_error(path + ": " + error.what());
    }
}

const Json *Json::find(const std::string &key) const
{
    if (kind != Kind::object)
        throw std::runtime_error(path + " must be an object, not " + kind_name(kind));
    auto it = members.find(key);
    return it == members.end() ? nullptr : &it->second;
}

const Json &Json::at(const std::string &key) const
{
    const Json *value = find(key);
    if (!value)
        throw std::runtime_error("missing key " + path + "." + key);
    return *value;
}

const Json &Json::at(size_t index) const
{
    if (kind != Kind::array)
        throw std::runtime_error(path + " must be an array, not " + kind_name(kind));
    if (index >= items.size())
        throw std::runtime_error(path + " has " + std::to_string(items.size()) + " entries, needs more than " +
                                 std::to_string(index));
    return items[index];
}

size_t Json::size() const
{
    if (kind != Kind::array)
        throw std::runtime_error(path + " must be an array, not " + kind_name(kind));
    return items.size();
}

double Json::as_number() const
{
    if (kind != Kind::number)
        throw std::runtime_error(path + " must be a number, not " + kind_name(kind));
    return number;
}

int Json::as_int() const
{
    double value = as_number();
    if (value != std::floor(value) || std::fabs(value) > 1e9)
        throw std::runtime_error(path + " must be an integer");
    return static_cast<int>(value);
}

const std::string &Json::as_string() const
{
    if (kind != Kind::string)
        throw std::runtime_error(path + " must be a string, not " + kind_name(kind));
    return text;
}

std::vector<double> Json::as_numbers() const
{
    std::vector<double> values;
    for (size_t i = 0; i < size(); ++i)
        values.push_back(items[i].as_number());
    return values;
}

std::vector<double> Json::as_numbers(size_t length) const
{
    if (size() != length)
        throw std::runtime_error(path + " must have " + std::to_string(length) + " entries, not " +
                                 std::to_string(size()));
    return as_numbers();
}

std::vector<std::vector<double>> Json::as_table(size_t rows) const
{
    if (size() != rows)
        throw std::runtime_error(path + " must have " + std::to_string(rows) + " rows, not " +
                                 std::to_string(size()));
    std::vector<std::vector<double>> table;
    for (size_t i = 0; i < rows; ++i)
        table.push_back(items[i].as_numbers());
    return table;
}

}
