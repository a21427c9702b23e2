// TOML input reading
#include "inputs/toml_input.hpp"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <set>
#include <stdexcept>

#include "rules/sg13g2_rules.hpp"

namespace ilkeep::inputs {

namespace {

// Reserved words of Verilog and SystemVerilog, which no module may take as its name
const std::set<std::string>& verilog_keywords()
{
    static const std::set<std::string> words = {
        "accept_on", "alias", "always", "always_comb", "always_ff", "always_latch", "and", "assert", "assign",
        "assume", "automatic", "before", "begin", "bind", "bins", "binsof", "bit", "break", "buf", "bufif0",
        "bufif1", "byte", "case", "casex", "casez", "cell", "chandle", "checker", "class", "clocking", "cmos",
        "config", "const", "constraint", "context", "continue", "cover", "covergroup", "coverpoint", "cross",
        "deassign", "default", "defparam", "design", "disable", "dist", "do", "edge", "else", "end", "endcase",
        "endchecker", "endclass", "endclocking", "endconfig", "endfunction", "endgenerate", "endgroup",
        "endinterface", "endmodule", "endpackage", "endprimitive", "endprogram", "endproperty", "endspecify",
        "endsequence", "endtable", "endtask", "enum", "event", "eventually", "expect", "export", "extends",
        "extern", "final", "first_match", "for", "force", "foreach", "forever", "fork", "forkjoin", "function",
        "generate", "genvar", "global", "highz0", "highz1", "if", "iff", "ifnone", "ignore_bins",
        "illegal_bins", "implements", "implies", "import", "incdir", "include", "initial", "inout", "input",
        "inside", "instance", "int", "integer", "interconnect", "interface", "intersect", "join", "join_any",
        "join_none", "large", "let", "liblist", "library", "local", "localparam", "logic", "longint",
        "macromodule", "matches", "medium", "modport", "module", "nand", "negedge", "nettype", "new", "nexttime",
        "nmos", "nor", "noshowcancelled", "not", "notif0", "notif1", "null", "or", "output", "package", "packed",
        "parameter", "pmos", "posedge", "primitive", "priority", "program", "property", "protected", "pull0",
        "pull1", "pulldown", "pullup", "pulsestyle_ondetect", "pulsestyle_onevent", "pure", "rand", "randc",
        "randcase", "randsequence", "rcmos", "real", "realtime", "ref", "reg", "reject_on", "release", "repeat",
        "restrict", "return", "rnmos", "rpmos", "rtran", "rtranif0", "rtranif1", "s_always", "s_eventually",
        "s_nexttime", "s_until", "s_until_with", "scalared", "sequence", "shortint", "shortreal",
        "showcancelled", "signed", "small", "soft", "solve", "specify", "specparam", "static", "string",
        "strong", "strong0", "strong1", "struct", "super", "supply0", "supply1", "sync_accept_on",
        "sync_reject_on", "table", "tagged", "task", "this", "throughout", "time", "timeprecision", "timeunit",
        "tran", "tranif0", "tranif1", "tri", "tri0", "tri1", "triand", "trior", "trireg", "type", "typedef",
        "union", "unique", "unique0", "unsigned", "until", "until_with", "untyped", "use", "uwire", "var",
        "vectored", "virtual", "void", "wait", "wait_order", "wand", "weak", "weak0", "weak1", "while",
        "wildcard", "wire", "with", "within", "wor", "xnor", "xor",
    };
    return words;
}

}  // namespace

void refuse(const std::string& path, const std::string& key, const std::string& message)
{
    throw std::runtime_error(path + ": " + key + ": " + message);
}

toml::table parse_file(const std::string& path)
{
    // Refuse a FIFO, a device or a folder before opening it, because opening a FIFO waits for a writer
    std::error_code error;
    std::filesystem::file_status status = std::filesystem::status(path, error);
    if (std::filesystem::is_directory(status))
        throw std::runtime_error(path + ": cannot read: is a folder");
    if (std::filesystem::exists(status) && !std::filesystem::is_regular_file(status))
        throw std::runtime_error(path + ": cannot read: is not a regular file");

    // Open the file first, because the parser reports a missing file at line 0
    std::ifstream probe(path);
    if (!probe)
        throw std::runtime_error(path + ": cannot read: " + std::strerror(errno));
    probe.close();

    try {
        return toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        throw std::runtime_error(path + ":" + std::to_string(error.source().begin.line) + ": " +
                                 std::string(error.description()));
    }
}

Coord read_length(Node node, const std::string& path, const std::string& key, Coord least, Coord greatest)
{
    auto value = node.value<double>();
    if (!value)
        refuse(path, key, node ? "not a number" : "missing");
    if (!std::isfinite(*value) || std::fabs(*value) * geometry::nm_per_um > static_cast<double>(gds_coordinate_limit))
        refuse(path, key, "lies outside the GDS coordinate range");

    Coord nm = 0;
    try {
        nm = geometry::from_um_on_grid(*value, rules::grid_nm);
    } catch (const std::invalid_argument& error) {
        refuse(path, key, error.what());
    }
    if (nm < least || nm > greatest)
        refuse(path, key, geometry::um_text(nm) + " um lies outside " + geometry::um_text(least) + " to " +
                              geometry::um_text(greatest) + " um");
    return nm;
}

std::int64_t read_integer(Node node, const std::string& path, const std::string& key, std::int64_t least,
                          std::int64_t greatest)
{
    if (!node)
        refuse(path, key, "missing");
    if (!node.is_integer())
        refuse(path, key, "not a whole number");
    std::int64_t value = *node.value<std::int64_t>();
    if (value < least || value > greatest)
        refuse(path, key, std::to_string(value) + " lies outside " + std::to_string(least) + " to " +
                              std::to_string(greatest));
    return value;
}

std::string read_name(Node node, const std::string& path, const std::string& key)
{
    auto value = node.value<std::string>();
    if (!node || !node.is_string())
        refuse(path, key, node ? "not a text" : "missing");
    if (value->empty())
        refuse(path, key, "empty");

    // Allow a letter first, then letters, digits and underscores
    bool letter_first = std::isalpha(static_cast<unsigned char>(value->front()));
    bool word = true;
    for (char character : *value)
        word = word && (std::isalnum(static_cast<unsigned char>(character)) || character == '_');
    if (!letter_first || !word)
        refuse(path, key, "'" + *value + "' is not a name of letters, digits and underscores starting with a letter");
    return *value;
}

std::string read_cell_name(Node node, const std::string& path, const std::string& key)
{
    std::string name = read_name(node, path, key);
    if (name.size() > cell_name_limit)
        refuse(path, key, "a name of " + std::to_string(name.size()) + " characters is longer than the " +
                              std::to_string(cell_name_limit) + " that a GDS structure name may have");
    if (verilog_keywords().count(name))
        refuse(path, key, "'" + name + "' is a Verilog keyword, so the cell's model would not parse");
    return name;
}

void read_fixed_text(Node node, const std::string& path, const std::string& key, const std::string& drawn)
{
    if (!node)
        refuse(path, key, "missing");
    auto value = node.value<std::string>();
    if (!node.is_string())
        refuse(path, key, "not a text");
    if (*value != drawn)
        refuse(path, key, "'" + *value + "' differs from the '" + drawn + "' that the generator draws");
}

}  // namespace ilkeep::inputs
