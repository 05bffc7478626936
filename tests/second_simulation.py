import os
import re
import subprocess
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / (os.environ.get("PDK") or "sky130A")
MODELS = KIT / "libs.tech" / "combined" / "sky130.lib.spice"
CELLS = KIT / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
GMIN = 1e-15

# Liberty slew thresholds of the kit (20% to 80%), as a straight ramp's share of its swing
SLEW_SHARE = 0.6

# inv_1 as the kit's netlist draws it
INV_1_DEVICES = {
    "nfet": ("sky130_fd_pr__nfet_01v8", 0.65, 0.15),
    "pfet": ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15),
}


class SecondSimulationError(Exception):
    pass


def cell_netlist(name):
    text = CELLS.read_text()
    block = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
    if block is None:
        raise SecondSimulationError(f"{name} is not in {CELLS}")
    return block.group(0)


def inv_1_netlist():
    return cell_netlist("sky130_fd_sc_hd__inv_1")


def check_inv_1_devices():
    """The lone devices must be the cell's own, or the leakage comparison means nothing."""
    found = sorted(re.findall(r"(sky130_fd_pr__\w+) w=(\S+)u l=(\S+)u", inv_1_netlist()))
    expected = sorted((model, f"{width * 1e6:g}", f"{length * 1e6:g}")
                      for model, width, length in INV_1_DEVICES.values())
    if found != expected:
        raise SecondSimulationError(f"inv_1 devices in the kit are {found}, not {expected}")


def simulate(deck, folder, name):
    """The log of one ngspice run, which fails on any error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*error|failed", log, re.I | re.M):
        raise SecondSimulationError(f"second simulation {name} failed in {folder}:\n{log[-3000:]}")
    return log


def run(deck, folder, name):
    values = {}
    for key, value in re.findall(r"^\s*([\w.()#]+)\s*=\s*([-+0-9.eE]+)(?:\s|$)", simulate(deck, folder, name), re.M):
        values[key.lower()] = float(value)
    return values


def header(temp, vdd):
    return (f".lib {MODELS} tt\n.temp {temp:g}\n.options gmin={GMIN:g}\n"
            f".param vdd={vdd:g}\n")


def lone_device_leakage(folder, input_level, temp=25.0, vdd=1.8):
    """Power of every source of inv_1's two devices, biased apart as the cell biases them."""
    check_inv_1_devices()
    nmodel, nwidth, nlength = INV_1_DEVICES["nfet"]
    pmodel, pwidth, plength = INV_1_DEVICES["pfet"]
    gate = vdd if input_level else 0.0
    output = 0.0 if input_level else vdd
    deck = (
        f"lone devices of inv_1 with A at {gate:g} V\n{header(temp, vdd)}"
        f"vnd nd 0 {output:g}\nvng ng 0 {gate:g}\n"
        f"xn nd ng 0 0 {nmodel} w={nwidth:g} l={nlength:g}\n"
        f"vpd pd 0 {output:g}\nvpg pg 0 {gate:g}\nvps ps 0 {vdd:g}\nvpb pb 0 {vdd:g}\n"
        f"xp pd pg ps pb {pmodel} w={pwidth:g} l={plength:g}\n"
        ".control\nop\nprint i(vnd) i(vng) i(vpd) i(vpg) i(vps) i(vpb)\n.endc\n.end\n"
    )
    values = run(deck, folder, f"lone_{input_level}")
    levels = {"vnd": output, "vng": gate, "vpd": output, "vpg": gate, "vps": vdd, "vpb": vdd}
    return sum(-level * values[f"i({source})"] for source, level in levels.items())


def inv_1_edge(folder, output_edge, slew, load, temp=25.0, vdd=1.8, stop=4e-9):
    """Supply energy, load charge and pin charge of inv_1 on one edge, integrated by ngspice itself."""
    ramp = slew / SLEW_SHARE
    start = 50e-12
    low, high = (vdd, 0.0) if output_edge == "rise" else (0.0, vdd)
    step = min(ramp / 50, 1e-12)
    deck = (
        f"inv_1 output {output_edge} at slew {slew:g} and load {load:g}\n{header(temp, vdd)}"
        f"{inv_1_netlist()}\n"
        f"vvpwr vpwr 0 {vdd:g}\nvvpb vpb 0 {vdd:g}\nvvgnd vgnd 0 0\nvvnb vnb 0 0\n"
        f"va a 0 pwl(0 {low:g} {start:g} {low:g} {start + ramp:g} {high:g})\n"
        f"xcell a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_1\n"
        f"vload y yl 0\ncload yl 0 {load:g}\n"
        f".tran {step:g} {stop:g} 0 {step:g}\n"
        f".meas tran qpwr integ i(vvpwr) from=0 to={stop:g}\n"
        f".meas tran qpb integ i(vvpb) from=0 to={stop:g}\n"
        f".meas tran qload integ i(vload) from=0 to={stop:g}\n"
        f".meas tran qin integ i(va) from=0 to={stop:g}\n"
        f".meas tran yend find v(y) at={stop:g}\n"
        ".end\n"
    )
    values = run(deck, folder, f"edge_{output_edge}")
    supplied = -vdd * (values["qpwr"] + values["qpb"])
    return {
        "supplied": supplied,
        "load_charge": values["qload"],
        "input_charge": -values["qin"],
        "final": values["yend"],
    }


def buf_1_fall_transition(folder, slew, load, temp=25.0, vdd=1.8):
    """buf_1's 80% to 20% output fall after a falling input ramp, on a fixed 0.1 ps step."""
    ramp = slew / SLEW_SHARE
    start = 50e-12
    stop = start + ramp + 0.5e-9
    step = 0.1e-12
    deck = (
        f"buf_1 output fall at slew {slew:g} and load {load:g}\n{header(temp, vdd)}"
        f"{cell_netlist('sky130_fd_sc_hd__buf_1')}\n"
        f"vvpwr vpwr 0 {vdd:g}\nvvpb vpb 0 {vdd:g}\nvvgnd vgnd 0 0\nvvnb vnb 0 0\n"
        f"va a 0 pwl(0 {vdd:g} {start:g} {vdd:g} {start + ramp:g} 0)\n"
        f"xcell a vgnd vnb vpb vpwr x sky130_fd_sc_hd__buf_1\n"
        f"cload x 0 {load:g}\n"
        f".tran {step:g} {stop:g} 0 {step:g}\n"
        f".meas tran fall trig v(x) val={0.8 * vdd:g} fall=1 targ v(x) val={0.2 * vdd:g} fall=1\n"
        ".end\n"
    )
    return run(deck, folder, "buf_1_fall")["fall"]


def device_in_use(folder, header_path, model, width, length, temp):
    """The bounds and vth0 of the bin that ngspice picks for one device, and the kit's delvto for it."""
    instance = f"m.xdevice.m{model}"
    keys = ("vth0", "lmin", "lmax", "wmin", "wmax")
    deck = (
        f"bin and delvto of {model} at w = {width:g} l = {length:g}\n.include {header_path}\n.temp {temp:g}\n"
        f"vd d 0 0.05\nvg g 0 0.9\nxdevice d g 0 0 {model} w={width:g} l={length:g}\n"
        f".control\nop\nprint @{instance}[delvto]\nshowmod {instance} : {' '.join(keys)}\n.endc\n.end\n"
    )
    log = simulate(deck, folder, f"card_{model}_{temp:g}")
    found = {}
    for key in keys:
        match = re.search(rf"^\s*{key}\s+(\S+)\s*$", log, re.M)
        if match:
            found[key] = float(match.group(1))
    delvto = re.search(rf"^\s*@{re.escape(instance)}\[delvto\]\s*=\s*(\S+)", log, re.M | re.I)
    if delvto is None or len(found) != len(keys):
        raise SecondSimulationError(f"no bin or delvto for {model} in {folder}:\n{log[-2000:]}")
    found["delvto"] = float(delvto.group(1))
    return found


def bsim4_threshold(folder, header_path, model, width, length, temp, gate, polarity, vdd=1.8, drain=0.05):
    """|vth| that BSIM4 itself computes for one device at |V_GS| = gate and |V_DS| = drain."""
    instance = f"m.xdevice.m{model}"
    if polarity == "n":
        bias = f"vd d 0 {drain:g}\nvg g 0 {gate:g}\nxdevice d g 0 0 {model} w={width:g} l={length:g}\n"
    else:
        bias = (f"vs s 0 {vdd:g}\nvd d 0 {vdd - drain:g}\nvg g 0 {vdd - gate:g}\n"
                f"xdevice d g s s {model} w={width:g} l={length:g}\n")
    deck = (f"BSIM4 threshold of {model} at |V_GS| = {gate:g}\n.include {header_path}\n.temp {temp:g}\n{bias}"
            f".control\nop\nprint @{instance}[vth]\n.endc\n.end\n")
    log = simulate(deck, folder, f"vth_{model}_{temp:g}")
    found = re.search(rf"^\s*@{re.escape(instance)}\[vth\]\s*=\s*(\S+)", log, re.M | re.I)
    if found is None:
        raise SecondSimulationError(f"no vth for {model} in {folder}:\n{log[-2000:]}")
    return abs(float(found.group(1)))


# inv_16 as the kit's netlist draws it, sixteen fingers of each
INV_16_FINGERS = {
    "n": ("sky130_fd_pr__nfet_01v8", 0.65, 0.15, 16),
    "p": ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, 16),
}


def check_inv_16_fingers():
    found = sorted(re.findall(r"(sky130_fd_pr__\w+) w=(\S+)u l=(\S+)u", cell_netlist("sky130_fd_sc_hd__inv_16")))
    expected = sorted((model, f"{width * 1e6:g}", f"{length * 1e6:g}")
                      for model, width, length, count in INV_16_FINGERS.values() for _ in range(count))
    if found != expected:
        raise SecondSimulationError(f"inv_16 devices in the kit are {found}, not {expected}")


def fractional_m(folder, multiplier, temp=25.0, vdd=1.8):
    """Drain current at full bias and gate charge over the swing of inv_16's finger devices, at m = 1 and m = multiplier."""
    check_inv_16_fingers()
    stop = 1e-9
    lines = []
    for side, (model, width, length, _) in INV_16_FINGERS.items():
        for label, m in (("whole", 1), ("part", multiplier)):
            name = f"{side}_{label}"
            if side == "n":
                lines += [f"vg_{name} g_{name} 0 pwl(0 0 100p 0 300p {vdd:g})", f"vd_{name} d_{name} 0 {vdd:g}",
                          f"x{name} d_{name} g_{name} 0 0 {model} w={width:g} l={length:g} m={m:g}"]
            else:
                lines += [f"vg_{name} g_{name} 0 pwl(0 {vdd:g} 100p {vdd:g} 300p 0)", f"vd_{name} d_{name} 0 0",
                          f"vs_{name} s_{name} 0 {vdd:g}",
                          f"x{name} d_{name} g_{name} s_{name} s_{name} {model} w={width:g} l={length:g} m={m:g}"]
            lines += [f".meas tran q_{name} integ i(vg_{name}) from=0 to={stop:g}",
                      f".meas tran i_{name} find i(vd_{name}) at={stop:g}"]
    deck = (f"inv_16 finger devices at m = 1 and m = {multiplier:g}\n{header(temp, vdd)}" + "\n".join(lines)
            + f"\n.tran 1p {stop:g}\n.end\n")
    values = run(deck, folder, "fractional_m")
    return {side: {"current": values[f"i_{side}_part"] / values[f"i_{side}_whole"],
                   "charge": values[f"q_{side}_part"] / values[f"q_{side}_whole"]} for side in INV_16_FINGERS}


def poly_resistance(folder, width, length, temp):
    """The kit's generic poly resistor at a temperature, as ngspice simulates it."""
    deck = (f"generic poly resistor at {temp:g} C\n{header(temp, 1.8)}"
            f"vr a 0 1\nxr a 0 sky130_fd_pr__res_generic_po w={width:g} l={length:g}\n"
            ".control\nop\nprint i(vr)\n.endc\n.end\n")
    return -1.0 / run(deck, folder, f"poly_{temp:g}")["i(vr)"]


def ladder_delays(folder, splits, branches, links, ramp, temp, vdd=1.8):
    """Delta t of the inv_16 ladder with its I branches drawn one by one, by ngspice's own measures.

    links holds the ohms of one link of one branch for each side. The shorted ladder is the merged device, and the
    load is four inverters of merged devices.
    """
    check_inv_16_fingers()
    lines = [f"vin in 0 pwl(0 0 20p 0 {20e-12 + ramp:g} {vdd:g} 1n {vdd:g} {1e-9 + ramp:g} 0)",
             f"vpwr pwr 0 {vdd:g}", f"vload vload 0 {vdd:g}"]
    for side, (model, width, length, count) in INV_16_FINGERS.items():
        rail = "0" if side == "n" else "pwr"
        load_rail = "0" if side == "n" else "vload"
        share = count / (splits * branches)
        for branch in range(branches):
            previous = "in"
            for index in range(splits):
                node = f"{side}{branch}_{index}"
                lines.append(f"r{node} {previous} {node} {links[side]:.10g}")
                lines.append(f"x{node} ladder {node} {rail} {rail} {model} w={width:g} l={length:g} m={share:.10g}")
                previous = node
        lines.append(f"x{side}short shorted in {rail} {rail} {model} w={width:g} l={length:g} m={count}")
        for gate in range(4):
            for output in ("ladder", "shorted"):
                lines.append(f"x{side}load{gate}{output} far{gate}{output} {output} {load_rail} {load_rail} {model} "
                             f"w={width:g} l={length:g} m={count}")
    half = vdd / 2
    for output in ("ladder", "shorted"):
        lines.append(f".meas tran fall_{output} trig v(in) val={half:g} rise=1 targ v({output}) val={half:g} fall=1")
        lines.append(f".meas tran rise_{output} trig v(in) val={half:g} fall=1 targ v({output}) val={half:g} rise=1")
    deck = (f"inv_16 ladder at N = {splits} and I = {branches} with its branches drawn apart\n{header(temp, vdd)}"
            ".options method=gear\n" + "\n".join(lines) + "\n.tran 0.25p 2n 0 0.25p\n.end\n")
    values = run(deck, folder, f"ladder_{splits}_{branches}")
    return {edge: values[f"{edge}_ladder"] - values[f"{edge}_shorted"] for edge in ("rise", "fall")}


def fanout_delay(folder, cell, pin, sides, copies, pin_edge, slew, load, lumped=None, temp=25.0, vdd=1.8,
                 driver="sky130_fd_sc_hd__inv_1", driver_pin="A", held=()):
    """A driver's delay into copies of a cell's pin, each copy loaded by load, or into the capacitor lumped instead.

    The driver inverts, and its inputs in held are tied high. The copies are separate instances, because ngspice
    can drop m= on a subcircuit.
    """
    ramp = slew / SLEW_SHARE
    start = 50e-12
    low, high = (vdd, 0.0) if pin_edge == "rise" else (0.0, vdd)
    step = min(ramp / 50, 1e-12)
    stop = 6e-9
    supplies = {"VGND": "vgnd", "VNB": "vnb", "VPB": "vpb", "VPWR": "vpwr"}
    driver_nodes = {**supplies, **{name: "vpwr" for name in held}, driver_pin: "a"}
    driver_ports = cell_netlist(driver).splitlines()[0].split()[2:]
    left = [port for port in driver_ports if port not in driver_nodes]
    if len(left) != 1:
        raise SecondSimulationError(f"{driver} has ports {left} left after its driven and held inputs and supplies")
    driver_nodes[left[0]] = "fan"
    ports = cell_netlist(cell).splitlines()[0].split()[2:]
    lines = [f"{driver.split('__')[-1]} into {copies} copies of {cell} pin {pin}, pin {pin_edge}",
             header(temp, vdd).rstrip(), cell_netlist(driver), "vvpwr vpwr 0 {vdd}", "vvpb vpb 0 {vdd}",
             "vvgnd vgnd 0 0", "vvnb vnb 0 0", f"va a 0 pwl(0 {low:g} {start:g} {low:g} {start + ramp:g} {high:g})",
             f"xdriver {' '.join(driver_nodes[port] for port in driver_ports)} {driver}"]
    if lumped is None:
        if cell != driver:
            lines.append(cell_netlist(cell))
        for index in range(copies):
            nodes = {**supplies, pin: "fan"}
            nodes.update({side: f"side_{side.lower()}" for side in sides})
            output = [port for port in ports if port not in nodes]
            if len(output) != 1:
                raise SecondSimulationError(f"{cell} has ports {output} left after its inputs and supplies")
            nodes[output[0]] = f"out{index}"
            lines.append(f"xcopy{index} {' '.join(nodes[port] for port in ports)} {cell}")
            lines.append(f"cout{index} out{index} 0 {load:g}")
        lines += [f"vside_{side.lower()} side_{side.lower()} 0 {level * vdd:g}" for side, level in sides.items()]
    else:
        lines.append(f"cfan fan 0 {lumped:g}")
    input_edge = "fall" if pin_edge == "rise" else "rise"
    lines += [f".tran {step:g} {stop:g} 0 {step:g}",
              f".meas tran delay trig v(a) val={vdd / 2:g} {input_edge}=1 targ v(fan) val={vdd / 2:g} {pin_edge}=1",
              ".end"]
    name = f"fanout_{driver.split('__')[-1]}_{cell}_{pin}_{pin_edge}_{copies}_{'lumped' if lumped else 'copies'}"
    values = run("\n".join(lines) + "\n", folder, name)
    return values["delay"]
