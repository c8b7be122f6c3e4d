"""The whole-macro bench with the controller's share of the supply current added."""

import os
import re
import sys
from pathlib import Path

from rgs.access import kit_lines, print_cost
from rgs.bist_current import controller_current_ua
from rgs.model import own_lines, run_deck
from rgs.macro_post import read_figures
from rgs.spiceout import SimulationError, require
from rgs.waveform import WaveformError

ROOT = Path(__file__).resolve().parents[1]
DECK = "benches/macro.sp"
READS = "benches/macro_reads.csv"
# the routed controller as the Makefile builds it from the flow
CONTROLLER = ROOT / "build/bist_flow/flow/rgs_bist.spice"
# figures of the deck that the rows and the datasheet read; the currents come back with the controller added
PRINTED = ["i_active_a_ua", "i_active_b_ua", "i_sleep_ua", "i_sleep_entry_ua", "vg_sleep_min_mv", "vg_sleep_max_mv",
           "vg_write_mv", "time_points"]


def absolute_configuration(root=ROOT):
    """The macro's configuration with its paths absolute, so that a copy with more benches can sit in build/."""
    config = (Path(root) / "signoff/riegroundsram.toml").read_text()
    config = config.replace('include = "signoff/', 'include = "' + str(Path(root) / "signoff") + '/')
    return re.sub(r'"(build|spice|benches)/', lambda m: '"' + str(root) + "/" + m.group(1) + "/", config)


def expand_root(lines):
    """Included files that name $ROOT (the co-simulated controller's library) are inlined with the path filled in."""
    out = []
    for line in lines:
        match = re.match(r"(?i)^\.include\s+(\S+)", line)
        text = Path(match[1]).read_text() if match else ""
        if "$ROOT" in text:
            out += text.replace("$ROOT", str(ROOT)).splitlines()
        else:
            out.append(line)
    return out


def with_controller(found, controller):
    """The macro's own currents, the controller's, and their sums as the macro's pins see them.

    Each half of the alternating window gets the controller's share; the row judges the larger half.
    """
    active, sleep = controller["active"], controller["sleep"]
    half_a = found["i_active_a_ua"] + active
    half_b = found["i_active_b_ua"] + active
    return {
        "i_active_core_a_ua": found["i_active_a_ua"],
        "i_active_core_b_ua": found["i_active_b_ua"],
        "i_sleep_core_ua": found["i_sleep_ua"],
        "i_bist_active_ua": active,
        "i_bist_sleep_ua": sleep,
        "i_active_a_ua": half_a,
        "i_active_b_ua": half_b,
        "i_active_ua": max(half_a, half_b),
        "i_sleep_ua": found["i_sleep_ua"] + sleep,
    }


def main():
    environment = os.environ
    try:
        folder = Path(environment["SIGNOFF_DIR"])
        vdd = float(environment["SIGNOFF_VDD"])
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            environment[name]
    except (KeyError, ValueError) as error:
        sys.exit(f"macro_bench: needs SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_HEADER and SIGNOFF_NETLIST ({error})")

    try:
        title = Path(DECK).read_text().splitlines()[0]
        deck = "\n".join([title] + kit_lines(environment) + expand_root(own_lines(DECK)) + [".end", ""])
        found = run_deck(deck, folder, "macro", timeout=3600)
        require(found, PRINTED)
        figures = {name: found[name] for name in PRINTED}
        for row in range(16):
            for name in (f"vg{row}_dc_mv", f"vg{row}_first_wake_mv", f"vg{row}_wake_mv"):
                figures[name] = require(found, [name])[0]

        figures |= read_figures(folder, vdd, READS)

        if not CONTROLLER.is_file():
            raise SimulationError(f"no routed controller at {CONTROLLER}; make builds it")
        figures |= with_controller(found, controller_current_ua(environment, CONTROLLER, folder / "controller"))
    except (SimulationError, WaveformError, OSError) as error:
        sys.exit(f"macro_bench: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print_cost()


if __name__ == "__main__":
    main()
