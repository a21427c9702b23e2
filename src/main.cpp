// ilkeep command
#include <csignal>
#include <filesystem>
#include <iostream>
#include <map>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

#include "cells/cells.hpp"
#include "circuits/circuit.hpp"
#include "template/template.hpp"
#include "writers/output.hpp"
#include "writers/writers.hpp"

namespace {

const char* usage_line = "usage: ilkeep --template FILE --out FOLDER SPEC...";

void print_help()
{
    std::cout << usage_line << "\n\n"
              << "Draw each spec's cell on the row template and write its views under FOLDER.\n\n"
              << "  --template FILE   row template, such as template/ilkeep_7t.toml\n"
              << "  --out FOLDER      folder that receives gds/, lef/, cdl/ and verilog/, made if missing\n"
              << "  --help            print this help and exit\n"
              << "  --                take every later argument as a spec\n\n"
              << "Exit 0 when every view is written, and 1 when an option or an input is refused or a view cannot\n"
              << "be written.\n";
}

int usage_error(const std::string& message)
{
    std::cerr << "ilkeep: error: " << message << "\n" << usage_line << "\n";
    return 1;
}

struct Options {
    std::optional<std::string> template_path;
    std::optional<std::filesystem::path> out_folder;
    std::vector<std::string> spec_paths;
    bool help = false;
};

// Read the command line; returns an error message, or nothing when it reads
std::optional<std::string> read_options(int argc, char** argv, Options& options)
{
    bool specs_only = false;
    for (int i = 1; i < argc; ++i) {
        std::string argument = argv[i];
        if (specs_only || argument.empty() || argument[0] != '-' || argument == "-") {
            options.spec_paths.push_back(argument);
            continue;
        }
        if (argument == "--") {
            specs_only = true;
            continue;
        }
        if (argument == "--help" || argument == "-h") {
            options.help = true;
            continue;
        }

        // Take the value after '=' or from the next argument
        std::string name = argument.substr(0, argument.find('='));
        if (name != "--template" && name != "--out")
            return "unknown option " + name;
        std::string value;
        if (name.size() < argument.size()) {
            value = argument.substr(name.size() + 1);
        } else {
            if (i + 1 >= argc)
                return name + " needs a value";
            value = argv[++i];
        }
        if (value.empty())
            return name + " needs a value";
        if (name == "--template") {
            if (options.template_path)
                return "--template given twice (" + *options.template_path + " and " + value + ")";
            options.template_path = value;
        } else {
            if (options.out_folder)
                return "--out given twice (" + options.out_folder->string() + " and " + value + ")";
            options.out_folder = value;
        }
    }
    if (options.help)
        return std::nullopt;
    if (!options.template_path)
        return "--template is missing";
    if (!options.out_folder)
        return "--out is missing";
    if (options.spec_paths.empty())
        return "no spec given";
    return std::nullopt;
}

}  // namespace

int main(int argc, char** argv)
{
    Options options;
    if (auto error = read_options(argc, argv, options))
        return usage_error(*error);
    if (options.help) {
        print_help();
        return 0;
    }
    const std::filesystem::path& out_folder = *options.out_folder;

    try {
        // Build every view in memory first, so a refused spec writes nothing
        std::vector<ilkeep::writers::View> views;
        std::vector<std::string> built;
        ilkeep::RowTemplate row = ilkeep::read_template(*options.template_path);
        std::ostringstream site;
        ilkeep::writers::write_site_lef(site, row);
        views.push_back({out_folder / "lef" / (row.site_name + "_site.lef"), site.str()});

        std::map<std::string, std::string> spec_of_cell;
        for (const auto& spec_path : options.spec_paths) {
            ilkeep::CellSpec spec = ilkeep::read_spec(spec_path);
            ilkeep::check_cell_name(row, spec_path, spec.cell, spec.family);
            auto [earlier, first] = spec_of_cell.emplace(spec.cell, spec_path);
            if (!first)
                throw std::runtime_error(spec_path + ": cell: " + spec.cell + " is also built from " + earlier->second);
            ilkeep::Circuit circuit = ilkeep::build_circuit(spec);

            // Draw and abstract only the families that have a layout builder
            bool layout = ilkeep::cells::has_layout(circuit.family, spec.variant);
            if (layout) {
                auto cell = ilkeep::cells::build_cell(circuit, spec, row);
                std::ostringstream gds(std::ios::binary);
                ilkeep::writers::write_gds(gds, circuit.cell, {cell.get()});
                std::ostringstream lef;
                ilkeep::writers::write_lef(lef, *cell, circuit, row);
                views.push_back({out_folder / "gds" / (circuit.cell + ".gds"), gds.str()});
                views.push_back({out_folder / "lef" / (circuit.cell + ".lef"), lef.str()});
            }

            std::ostringstream cdl;
            ilkeep::writers::write_cdl(cdl, circuit);
            std::ostringstream verilog;
            ilkeep::writers::write_verilog(verilog, circuit);
            views.push_back({out_folder / "cdl" / (circuit.cell + ".cdl"), cdl.str()});
            views.push_back({out_folder / "verilog" / (circuit.cell + ".v"), verilog.str()});
            built.push_back("built " + circuit.cell + " from " + spec_path +
                            (layout ? "" : " (schematic and model; no layout yet)"));
        }

        // Write the views, and report the cells only once every view is in place
        ilkeep::writers::write_views(views);
        for (const auto& line : built)
            std::cout << "ilkeep: " << line << "\n";
        std::cout << "ilkeep: wrote " << views.size() << " files under " << out_folder.string() << "\n";
    } catch (const ilkeep::writers::Interrupted& stop) {
        std::cerr << "ilkeep: " << stop.what() << "; every earlier view is as it was\n";
        std::cerr.flush();

        // End by the signal itself, so that the caller sees how the run stopped
        std::signal(stop.signal_number(), SIG_DFL);
        std::raise(stop.signal_number());
        return 128 + stop.signal_number();
    } catch (const std::exception& error) {
        std::cerr << "ilkeep: error: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
