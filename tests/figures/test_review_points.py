import json
from collections import defaultdict

import pytest

from epsilon_sheet import coefficients, config, gateload, pending
from epsilon_sheet.cells import State
from epsilon_sheet.kitfiles import build_header, build_netlist
from epsilon_sheet.manifest import ROOT
from epsilon_sheet.runner import Runner

CORNERS = {corner.name: corner for corner in config.corners(ROOT / "signoff" / "hd.toml", ROOT) if corner.lib}
# Each draw's points missed the model that it names. Both files give each point's delay with the capacitor
# that once stood in for a fraction of a gate and with gate loads alone, which is what the deck draws.
DRAWS = {"824d7d1": "le-missed-points.json", "0cd4790": "le-missed-points-0cd4790.json"}
POINTS = [dict(point, point=f"{draw}/{index}")
          for draw, name in DRAWS.items()
          for index, point in enumerate(json.loads((ROOT / "tests" / "fixtures" / name).read_text())["points"])]
LISTED = (ROOT / "signoff" / "pending").read_text()
# the same deck on the same header and netlist must give the committed delay again
REPEAT_BOUND = 0.01


def state_of(entry):
    side = []
    for term in (entry["when"] or "").split("&") if entry["when"] else []:
        side.append((term.lstrip("!"), 0 if term.startswith("!") else 1))
    return State(entry["pin"], tuple(side), entry["sense"])


@pytest.fixture(scope="module")
def simulated(built, kit, tmp_path_factory):
    """Each review point simulated with the gate-load deck on the build's header, one deck per cell and edge."""
    files = {name: built(f"model/{name}.json") for name in CORNERS}
    models = {name: json.loads(path.read_text()) for name, path in files.items()}
    build = next(iter(files.values())).parent.parent
    groups = defaultdict(list)
    for index, point in enumerate(POINTS):
        short, _, _, edge = point["entry"].split("/")
        groups[(point["corner"], f"sky130_fd_sc_hd__{short}", edge)].append(index)
    decks, planned = [], []
    for (corner_name, cell, edge), indices in sorted(groups.items()):
        corner, model = CORNERS[corner_name], models[corner_name]
        cell_model = model["cells"][cell]
        points = []
        for index in indices:
            entry = cell_model["entries"][POINTS[index]["entry"]]
            ratio = cell_model["c_in_f"][entry["pin"]] / cell_model["unit_capacitance_f"]
            points.append(gateload.LoadPoint(state_of(entry), entry["input_edge"], POINTS[index]["t_in_s"],
                                             POINTS[index]["h"], ratio))
        header = build_header(kit, build, corner.process)
        netlist = build_netlist(kit, build, cell)
        decks.append(gateload.gateload_deck(kit, corner, cell, edge, header, netlist, points, "review"))
        planned.append((corner, cell, edge, indices, points))
    results = Runner(tmp_path_factory.mktemp("review")).run(decks)
    found = {}
    for (corner, cell, edge, indices, points), result in zip(planned, results):
        output = models[corner.name]["cells"][cell]["output"]
        delays = gateload.read_delays(kit, result, points, output, edge, corner.vdd)
        for index, delay in zip(indices, delays):
            model = models[corner.name]
            entry = model["cells"][cell]["entries"][POINTS[index]["entry"]]
            found[index] = (delay, coefficients.predict(entry, model["tau"]["value"], POINTS[index]["h"],
                                                        POINTS[index]["t_in_s"]))
    return found


@pytest.mark.parametrize("index", range(len(POINTS)),
                         ids=[f"{point['point']}/{point['corner']}/{point['entry']}" for point in POINTS])
def test_the_model_holds_at_the_review_points(simulated, index):
    point = POINTS[index]
    delay, model = simulated[index]
    assert delay * 1e12 == pytest.approx(point["t_ngspice_gate_loads_s"] * 1e12, rel=REPEAT_BOUND, abs=0)
    ratio = abs(model - delay) / max(coefficients.BOUND_SHARE * delay, coefficients.BOUND_FLOOR)
    message = (f"ngspice {delay * 1e12:.2f} ps against the model's {model * 1e12:.2f} ps at h = {point['h']:g} and "
               f"t_in = {point['t_in_s'] * 1e12:.1f} ps")
    try:
        found = pending.review_verdict(LISTED, point["corner"], point["entry"], point["point"], ratio, 1.0)
    except pending.PendingError as error:
        pytest.fail(f"{error}. {message}")
    if found == "listed":
        pytest.xfail(f"{point['entry']} stands under le_unseen at {point['corner']}. {message}")
