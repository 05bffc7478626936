import re
from dataclasses import dataclass
from pathlib import Path

# the kit's model cards give bin bounds in metres, while its netlists give sizes in micrometres
METRE = 1e-6


class CardError(Exception):
    pass


@dataclass(frozen=True)
class Bin:
    name: str
    lmin: float
    lmax: float
    wmin: float
    wmax: float
    vth0: float


def _subcircuit(files, device):
    for path in files:
        text = Path(path).read_text(errors="replace")
        match = re.search(rf"^\.subckt\s+{re.escape(device)}\s.*?^\.ends", text, re.M | re.S | re.I)
        if match:
            return match.group(0), path
    raise CardError(f"no file of {[str(path) for path in files]} defines {device}")


def _number(card, key, where):
    match = re.search(rf"(?:^|\s){key}\s*=\s*(\S+)", card, re.I)
    if match is None:
        raise CardError(f"{where} has no {key}")
    try:
        return float(match.group(1))
    except ValueError:
        raise CardError(f"{where}: {key} = {match.group(1)} is not a number") from None


def bins(files, device):
    block, path = _subcircuit(files, device)
    cards = re.split(r"^\.model\s+", block, flags=re.M | re.I)[1:]
    if not cards:
        raise CardError(f"{device} in {path} holds no model card")
    found = []
    for card in cards:
        name = card.split()[0]
        where = f"{device} card {name} in {path}"
        found.append(Bin(name, *(_number(card, key, where) for key in ("lmin", "lmax", "wmin", "wmax", "vth0"))))
    return found


def bin_in_use(files, device, width_um, length_um):
    """The card whose bounds hold the size, lower bounds inclusive as ngspice takes them."""
    width, length = width_um * METRE, length_um * METRE
    held = [item for item in bins(files, device)
            if item.lmin <= length < item.lmax and item.wmin <= width < item.wmax]
    if len(held) != 1:
        raise CardError(f"{device} at w = {width_um:g} um, l = {length_um:g} um lies in "
                        f"{len(held)} bins ({', '.join(item.name for item in held) or 'none'}), not one")
    return held[0]
