// View writers
#pragma once

#include <cstdint>
#include <ostream>
#include <string>
#include <vector>

#include "circuits/circuit.hpp"
#include "geometry/geometry.hpp"
#include "template/template.hpp"

namespace ilkeep::writers {

// Fixed modification and access time of every library and structure, so that
// two builds of one spec give the same bytes.
struct GdsTime {
    int year = 2000;
    int month = 1;
    int day = 1;
    int hour = 0;
    int minute = 0;
    int second = 0;
};

void write_gds(std::ostream& out, const std::string& library, const std::vector<const geometry::Cell*>& cells,
               const GdsTime& time = {});

// Encode a GDSII eight-byte real (excess-64, base 16)
std::uint64_t gds_real(double value);

void write_site_lef(std::ostream& out, const RowTemplate& row);
void write_lef(std::ostream& out, const geometry::Cell& cell, const Circuit& circuit, const RowTemplate& row);
void write_cdl(std::ostream& out, const Circuit& circuit);
void write_verilog(std::ostream& out, const Circuit& circuit);

}  // namespace ilkeep::writers
