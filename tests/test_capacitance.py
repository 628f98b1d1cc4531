# ==============================================================================
# test_capacitance.py: pin capacitance against a bias-swept AC run
# ==============================================================================

import re
import tomllib

import numpy as np

from ilex_ager.liberty.parser import parse_library

CELL      = "sky130_fd_sc_hd__a21oi_2"
PIN       = "A1"
FREQUENCY = 1e6
STEPS     = 36

# Small-signal capacitance at each DC bias of the pin, the others held in one state
DECK = """{sources}
xdut A1 A2 B1 VGND VNB VPB VPWR Y {cell}
cload Y 0 1f
.control
let bias = 0
while bias <= {top}
  alter v{pin} dc = $&bias
  ac lin 1 {frequency} {frequency}
  let capacitance = -imag(i(v{pin})) / (2 * pi * {frequency})
  echo "cap $&bias = $&capacitance"
  destroy all
  let bias = bias + {step}
end
quit
.endc
.end
"""


def test_capacitance_against_bias_swept_ac(small_char, run_deck):
    manifest = tomllib.loads((small_char / "manifest.toml").read_text())
    (entry,) = [item for item in manifest["capacitance"] if item["pin"] == f"{CELL}/{PIN}"]
    levels = dict(field.split("=") for field in entry["state"].split())
    sources = [f"v{PIN} {PIN} 0 dc 0 ac 1"]
    sources += [f"v{name} {name} 0 dc {1.8 if level == '1' else 0.0}" for name, level in levels.items()]

    step = 1.8 / STEPS
    body = DECK.format(cell=CELL, pin=PIN, sources="\n".join(sources), top=1.8 + step / 2, step=step,
                       frequency=FREQUENCY)
    printed = run_deck(f"{CELL} {PIN} AC capacitance over a bias sweep",
                       small_char / "netlists" / f"{CELL}.sp", body)
    points = [(float(bias), float(value)) for bias, value in
              re.findall(r"^cap ([-+0-9.eE]+) = ([-+0-9.eE]+)$", printed, re.M)]
    assert len(points) == STEPS + 1
    biases, values = np.array(points).T
    mean_ac = np.trapezoid(values, biases) / 1.8 / 1e-12

    library = parse_library(small_char / f"{CELL}.lib")
    pin = library.groups("cell")[0].group("pin", PIN)
    charge = float(pin.attribute("capacitance"))
    assert abs(charge - mean_ac) <= 0.05 * mean_ac, (charge, mean_ac)
