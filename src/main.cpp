// ilkeep command
#include <filesystem>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "cells/cells.hpp"
#include "circuits/circuit.hpp"
#include "template/template.hpp"
#include "writers/output.hpp"
#include "writers/writers.hpp"

namespace {

int usage()
{
    std::cerr << "usage: ilkeep --template FILE --out FOLDER SPEC...\n";
    return 2;
}

}  // namespace

int main(int argc, char** argv)
{
    std::string template_path;
    std::filesystem::path out_folder;
    std::vector<std::string> spec_paths;
    for (int i = 1; i < argc; ++i) {
        std::string argument = argv[i];
        if (argument == "--template" && i + 1 < argc)
            template_path = argv[++i];
        else if (argument == "--out" && i + 1 < argc)
            out_folder = argv[++i];
        else if (!argument.empty() && argument[0] == '-')
            return usage();
        else
            spec_paths.push_back(argument);
    }
    if (template_path.empty() || out_folder.empty() || spec_paths.empty())
        return usage();

    try {
        // Build every view in memory first, so a refused spec writes nothing
        std::vector<ilkeep::writers::View> views;
        ilkeep::RowTemplate row = ilkeep::read_template(template_path);
        std::ostringstream site;
        ilkeep::writers::write_site_lef(site, row);
        views.push_back({out_folder / "lef" / (row.site_name + "_site.lef"), site.str()});

        std::map<std::string, std::string> spec_of_cell;
        for (const auto& spec_path : spec_paths) {
            ilkeep::CellSpec spec = ilkeep::read_spec(spec_path);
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
            std::cout << "ilkeep: built " << circuit.cell << " from " << spec_path
                      << (layout ? "" : " (schematic and model; no layout yet)") << "\n";
        }

        // Write the views
        ilkeep::writers::write_views(views);
        std::cout << "ilkeep: wrote " << views.size() << " files under " << out_folder.string() << "\n";
    } catch (const std::exception& error) {
        std::cerr << "ilkeep: error: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
