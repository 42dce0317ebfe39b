import os
import re
import sys
from pathlib import Path

from anstil.saturation import RAIL_SHARE, devices, least, simulate
from anstil.spice import NetlistError

CHECKED = ("tia_core", "mean_cancel")
MEAN = 60e-6
SWING = 80e-6
STEP_AT = (100e-9, 250e-9)
READ_AFTER = 50e-9
POINTS = ("crest", "trough")
BENCH = """saturation at both ends of the tone with the range mode holding the mean
.include "{header}"
.include "{netlist}"
.include "{top}"
.include "{front_end}"
venable enable_source vss {{vdd}}
vcancel cancel_drive vss {{vdd}}

* PHOTOCURRENT
* The loop settles on the mean in the operating point; each extreme of the tone then holds for 50 ns, in which
* the integrator moves the source's gate by about a millivolt.
iphoto in vss pwl(0 {mean} {first} {mean} {first_edge} {high} {back} {high} {back_edge} {mean} {second} {mean}
+ {second_edge} {low})

.control
set num_threads=1
save {saved}
tran 1n {finish} 0 5n
{measures}
.endc
.end
"""


def deck(header, netlist, top, front_end, found):
    first, second = STEP_AT
    saved, measures = [], []
    for index, (probe, gate) in enumerate(found):
        saved += [f"{probe}[vds]", f"{probe}[vdss]", f"v({gate})"]
        for point, start in zip(POINTS, STEP_AT):
            at = start + READ_AFTER
            measures += [f"meas tran device{index}_{point}_vds find {probe}[vds] at={at:g}",
                         f"meas tran device{index}_{point}_vdss find {probe}[vdss] at={at:g}",
                         f"meas tran device{index}_{point}_gate find v({gate}) at={at:g}"]
    return BENCH.format(header=header, netlist=netlist, top=top, front_end=front_end, mean=f"{MEAN:g}",
                        first=f"{first:g}", first_edge=f"{first + 1e-9:g}", high=f"{MEAN + SWING / 2:g}",
                        back=f"{first + 60e-9:g}", back_edge=f"{first + 61e-9:g}", second=f"{second:g}",
                        second_edge=f"{second + 1e-9:g}", low=f"{MEAN - SWING / 2:g}",
                        finish=f"{second + READ_AFTER + 10e-9:g}", saved=" ".join(saved), measures="\n".join(measures))


def margins(log, found, vdd):
    """(margin in V, probe, point) of every biased device at both extremes; a gate on a rail is a switch's."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"\s*(device\d+_\w+?_(?:vds|vdss|gate))\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise NetlistError(f"unreadable value in line {line!r}") from None
    result = []
    for index, (probe, _) in enumerate(found):
        for point in POINTS:
            names = [f"device{index}_{point}_{quantity}" for quantity in ("vds", "vdss", "gate")]
            missing = [name for name in names if name not in values]
            if missing:
                raise NetlistError(f"ngspice printed no {missing[0]} ({probe} at the {point})")
            vds, vdss, gate_volts = (values[name] for name in names)
            if min(gate_volts, vdd - gate_volts) < RAIL_SHARE * vdd:
                continue
            result.append((abs(vds) - abs(vdss), probe, point))
    if not result:
        raise NetlistError("every device was taken for a switch")
    return result


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    top = Path("cells/anstil_analog.spice").resolve()
    front_end = Path("benches/extend_front_end.spice").resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    found = devices(netlist.read_text(), top.read_text(), front_end.read_text(), CHECKED)
    log = simulate(folder, "extend_sat", deck(os.environ["SIGNOFF_HEADER"], netlist, top, front_end, found))
    measured = margins(log, found, vdd)
    worst = least(measured)
    print(f"checked {len(measured) // len(POINTS)} biased devices; least margin at {worst[1]} at the tone's {worst[2]}")
    print(f"margin_mv = {worst[0] * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, KeyError, OSError) as error:
        sys.exit(f"extend_sat: {error}")
