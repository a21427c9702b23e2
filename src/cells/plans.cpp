// Cell plans of each family
#include <stdexcept>

#include "cells/cells.hpp"
#include "cells/plan.hpp"

namespace ilkeep::cells {

namespace {

[[noreturn]] void refuse(const CellSpec& spec, const std::string& key, const std::string& message)
{
    throw std::runtime_error(spec.path + ": " + key + ": " + message);
}

}  // namespace

Plan inverter_plan(const Circuit& circuit, const CellSpec& spec)
{
    const Device& nmos = circuit.device("MN");
    const Device& pmos = circuit.device("MP");
    for (const Device* device : {&nmos, &pmos})
        if (device->fingers != 1)
            refuse(spec, "devices." + device->name + ".fingers", "the inverter plan draws one finger per device");
    if (nmos.length != pmos.length)
        refuse(spec, "devices.MP.length", "MN and MP share one gate, so their lengths must match");

    Plan plan;
    plan.lower = "VSS MN Y";
    plan.upper = "VVDD MP Y";
    plan.contact("A", 0, 1.26);
    plan.pin("A", 1.26, gate(0));
    plan.pin("Y", 0.84, line(1));
    plan.pin("Y", 1.26, line(1));
    plan.pin("Y", 2.10, line(1));
    return plan;
}

Plan tap_plan()
{
    Plan plan;
    plan.lower = "+VSS";
    plan.upper = "+VVDD";
    return plan;
}

// Place the chain's inverters apart, so that each output reaches the next gate across a supply line only
Plan pulse_generator_plan()
{
    Plan plan;
    plan.lower = "N1 MC1N VSS MC2N N2 | VSS MC3N N3 | VSS MC4N N4 | VSS MC5N DLY | VSS MND ~X MNC PLN | "
                 "VSS MON PL MON VSS";
    plan.upper = "N1 MC1P VVDD MC2P N2 | VVDD MC3P N3 | VVDD MC4P N4 | VVDD MC5P DLY | "
                 "VVDD MPD PLN MPC VVDD MOP PL MOP VVDD";

    // Run the chain's nets below CLK, whose Metal2 crosses the chain
    plan.contact("CLK", 0, 1.26).contact("CLK", 6, 1.26);
    plan.wire2("CLK", 1.26, gate(0), gate(6));
    const char* chain[] = {"N1", "N2", "N3", "N4"};
    for (int stage = 0; stage < 4; ++stage) {
        plan.contact(chain[stage], stage + 1, 0.86);
        plan.wire1(chain[stage], 0.86, line(stage == 0 ? 0 : stage + 1, stage == 0 ? 1 : -1), gate(stage + 1));
    }

    // Take DLY above the NAND's NMOS, which is wider than the chain's
    plan.contact("DLY", 5, 1.26);
    plan.wire1("DLY", 1.26, line(5, -1), gate(5));

    // Join PLN's drains below the CLK landing, reach the output inverter above the NMOS, and join its two
    // gates with poly under PL
    plan.wire1("PLN", 0.86, line(6), line(7, -1));
    plan.contact("PLN", 7, 1.26);
    plan.wire1("PLN", 1.26, line(7, -1), gate(7));
    plan.bar("PLN", 7, 8, 1.26);

    plan.pin("CLK", 1.26, gate(0));
    plan.pin("PL", 1.26, line(8));
    return plan;
}

}  // namespace ilkeep::cells
