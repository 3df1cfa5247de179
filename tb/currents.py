# Supply current by block

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import whole  # noqa: E402
import waveform as wf  # noqa: E402

BLOCKS = ("xbias", "xarray", "xdet", "xcmp", "xsq")
LOGIC = "logic"
WINDOW = 20e-6
RUN_TIME = 60e-6

# the code that the calibration locks at on tt with a Q of 12
LOCK_CODE = 15


def metered_core():
    """phetank_core with a 0 V meter in each block's VDD, and the kit cells on one more."""
    text = (whole.ROOT / "spice" / "phetank_core.spice").read_text()
    meters = []
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if line.startswith(".subckt phetank_core"):
            line = line.replace(".subckt phetank_core", ".subckt phetank_core_metered")
        elif fields and fields[0].lower() in BLOCKS:
            name = fields[0].lower()
            fields[1] = f"vdd_{name}"
            meters.append(f"vmeter_{name} VDD vdd_{name} 0")
            line = " ".join(fields)
        elif fields and fields[0].lower().startswith("x") and "sky130_fd_sc_hd" in line:
            line = re.sub(r" VDD VDD ", f" vdd_{LOGIC} vdd_{LOGIC} ", line)
        lines.append(line)
    meters.append(f"vmeter_{LOGIC} VDD vdd_{LOGIC} 0")
    if len(meters) != len(BLOCKS) + 1:
        sys.exit("currents: phetank_core no longer has one instance of each block")
    end = lines.index(".ends phetank_core")
    lines[end:end + 1] = ["* block meters"] + meters + [".ends phetank_core_metered"]
    return "\n".join(lines) + "\n"


def main():
    vdd = float(whole.setting("SIGNOFF_VDD"))
    quality = float(whole.setting("SIGNOFF_COIL_Q", "12"))
    code = LOCK_CODE
    rp = whole.pm.coil_rp(quality)
    whole.prepare_folder()
    folder = Path(whole.setting("SIGNOFF_DIR"))
    (folder / "phetank_core_metered.spice").write_text(metered_core())

    # hold the code after the start and its kick, as the whole bench's sweep does
    body = whole.bench_lines(vdd, rp).replace(" phetank_core\n", " phetank_core_metered\n")
    body += f".include {folder / 'phetank_core_metered.spice'}\n"
    held = (whole.START_US + whole.KICK_US) * 1e-6
    for bit in range(6):
        level = vdd if code >> bit & 1 else 0
        body += f"vcode{bit} code{bit} 0 pwl(0 {vdd} {held} {vdd} {held + 5e-9} {level})\n"
    saved = ["v(coilp)", "v(coiln)", "i(vdd)"] + [f"i(v.xcore.vmeter_{name})" for name in BLOCKS + (LOGIC,)]
    data = whole.simulate("currents", whole.deck(f"phetank current by block, code {code}", body,
                                                 held + RUN_TIME, saved, "currents.txt"))

    # average each meter over the last whole periods
    t = data["time"]
    frequency = wf.frequency(t, data["v(coilp)"] - data["v(coiln)"], t[-1] - WINDOW, t[-1])
    total = 0.0
    for name in BLOCKS + (LOGIC,):
        current = wf.mean_over_periods(t, data[f"i(v.xcore.vmeter_{name})"], 1 / frequency, t[-1], WINDOW)
        total += current
        print(f"{name[1:] if name != LOGIC else name}_ua = {1e6 * current:.4g}")
    supply = -wf.mean_over_periods(t, data["i(vdd)"], 1 / frequency, t[-1], WINDOW)
    print(f"blocks_ua = {1e6 * total:.4g}")
    print(f"supply_ua = {1e6 * supply:.4g}")


if __name__ == "__main__":
    main()
