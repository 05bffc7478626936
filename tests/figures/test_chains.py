import json

import pytest

from epsilon_sheet import config, netlist, paths

CORNERS = ("tt_025C_1v80", "tt_125C_1v80", "tt_n55C_1v80")
INVERTER = "sky130_fd_sc_hd__inv_1"
BUFFER = "sky130_fd_sc_hd__inv_16"
# the load of at least one stage of every flight cell, in units of its own input capacitance
HEAVY = 8
DEPTH = (5, 10)
CONSTRAINTS = {"seconds_per_time_unit": 1e-9, "farads_per_cap_unit": 1e-12}


@pytest.fixture(scope="module")
def chains():
    return netlist.read_verilog(paths.CHAINS.source.read_text())


def load_of(design, net, capacitances, port_loads):
    load = port_loads.get(net, 0.0)
    for instance in design.instances:
        for pin, other in instance.pins:
            if other == net and pin != "Y":
                load += capacitances[instance.cell][pin]
    return load


def test_the_chains_hold_only_inv_1_and_the_flight_cells(chains):
    assert {instance.cell for instance in chains.instances} == set(config.flight_cells()) | {INVERTER}


def test_every_chain_is_five_to_ten_stages_deep(chains):
    drivers = {instance.net("Y"): instance for instance in chains.instances}

    def depth(net):
        if net in chains.inputs:
            return 0
        driver = drivers[net]
        return 1 + max(depth(other) for pin, other in driver.pins if pin != "Y")

    depths = {bit: depth(bit) for bit in chains.outputs}
    assert all(DEPTH[0] <= value <= DEPTH[1] for value in depths.values()), depths


@pytest.mark.parametrize("corner", CORNERS)
def test_every_flight_cell_drives_an_inv_16_input_and_eight_times_its_own_input(chains, built, corner):
    model = json.loads(built(f"model/{corner}.json").read_text())
    capacitances = {cell: entry["c_in_f"] for cell, entry in model["cells"].items()}
    port_loads = {}
    for case in paths.CHAINS.cases:
        constraints = paths.read_constraints(case.sdc.read_text(), CONSTRAINTS)
        loads = paths.output_loads(chains, constraints)
        port_loads = {bit: min(load, port_loads.get(bit, load)) for bit, load in loads.items()}
    heaviest, into_buffer = {}, set()
    for instance in chains.instances:
        output = instance.net("Y")
        load = load_of(chains, output, capacitances, port_loads)
        own = max(capacitances[instance.cell].values())
        heaviest[instance.cell] = max(heaviest.get(instance.cell, 0.0), load / own)
        if any(other.cell == BUFFER and other.net("A") == output for other in chains.instances):
            into_buffer.add(instance.cell)
    for cell in config.flight_cells():
        assert heaviest[cell] >= HEAVY, f"{cell} drives at most {heaviest[cell]:.2f} times its input at {corner}"
        assert cell in into_buffer, f"{cell} drives no inv_16 input"
