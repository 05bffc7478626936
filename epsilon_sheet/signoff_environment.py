import os

from . import config
from .config import Corner

ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")


class SignoffEnvironmentError(Exception):
    pass


def environment():
    """The variables that signoff sets for a bench command."""
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise SignoffEnvironmentError(f"the bench runs under signoff, and {', '.join(missing)} is not set")
    return {name: os.environ[name] for name in ENVIRONMENT}


def bench_corner(values, configuration):
    """The configured corner that signoff names, which must have signoff's supply and temperature."""
    known = config.corner(values["SIGNOFF_CORNER"], configuration)
    try:
        vdd, temp = float(values["SIGNOFF_VDD"]), float(values["SIGNOFF_TEMP"])
    except ValueError as error:
        raise SignoffEnvironmentError(f"SIGNOFF_VDD or SIGNOFF_TEMP is not a number: {error}") from error
    if abs(vdd - known.vdd) > 1e-9 or abs(temp - known.temp) > 1e-9:
        raise SignoffEnvironmentError(f"signoff runs {values['SIGNOFF_CORNER']} at {vdd} V and {temp} C, where "
                                      f"{configuration} gives {known.vdd} V and {known.temp} C")
    return Corner(known.name, known.process, vdd, temp)
