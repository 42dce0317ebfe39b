import os
import re
import subprocess
import sys
from pathlib import Path

from anstil.spice import NetlistError, subcircuits

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)")
KIT_PASSIVE = re.compile(r"rppd|rsil|rhigh|cap_cmim|cap_rfcmim|ptap1|ntap1|dantenna|dpantenna")
CHECKED = ("tia_core", "bias_mirror", "trim_dac")
PHOTOCURRENTS = (10e-6, 50e-6)
RAIL_SHARE = 0.05
BENCH = """saturation at both ends of the tone
.include "{header}"
.include "{netlist}"
.include "{top}"
.include "{front_end}"
.param iph={first}

* PHOTOCURRENT
iphoto in vss {{iph}}

.control
{points}
.endc
.end
"""


def devices(netlist_text, top_text, bench_text, checked=CHECKED):
    """(probe, gate net) of every MOS device below the checked cells, with nets named as ngspice flattens them."""
    cells = subcircuits(netlist_text) | subcircuits(top_text)
    if "anstil_analog" not in cells:
        raise NetlistError("no subcircuit anstil_analog")
    tops = [(instance, nodes) for instance, nodes, master in subcircuits(bench_text)[""][1] if master == "anstil_analog"]
    if len(tops) != 1:
        raise NetlistError(f"the bench has {len(tops)} instances of anstil_analog, not one")
    found = []

    def walk(name, prefix, nets, inside):
        ports, instances = cells[name]
        if len(ports) != len(nets):
            raise NetlistError(f"{name} has {len(ports)} ports, its instance {prefix.rstrip('.')} gives {len(nets)}")
        local = dict(zip(ports, nets))
        for instance, nodes, master in instances:
            actual = [local.get(node, node if node in ("0", "gnd") else prefix + node) for node in nodes]
            if MOS.fullmatch(master):
                # A device with its drain and source on one net is a shorted dummy, which carries no current.
                if inside and actual[0] != actual[2]:
                    found.append((f"@n.{prefix}{instance}.n{master}", actual[1]))
            elif KIT_PASSIVE.fullmatch(master):
                continue
            elif master in cells:
                walk(master, f"{prefix}{instance}.", actual, inside or master in checked)
            else:
                raise NetlistError(f"{instance} in {name} is an instance of {master}, which no file defines")

    walk("anstil_analog", tops[0][0] + ".", tops[0][1], False)
    if not found:
        raise NetlistError(f"no MOS device below {', '.join(checked)}")
    return found


def control(found):
    lines = []
    for index, current in enumerate(PHOTOCURRENTS):
        if index:
            lines += [f"alterparam iph={current:g}", "reset"]
        lines += ["op", f"echo point {index}"]
        for probe, gate in found:
            lines.append(f"print {probe}[vds] {probe}[vdss] {probe}[ids] v({gate})")
    return "\n".join(lines)


def margins(log, found, vdd):
    """(margin in V, probe, photocurrent) of every biased device; a device whose gate sits on a rail is a switch."""
    values, point = {}, None
    for line in log.splitlines():
        marker = re.match(r"point (\d+)\s*$", line)
        if marker:
            point = int(marker[1])
            continue
        match = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match and point is not None:
            try:
                values[point, match[1].lower()] = float(match[2])
            except ValueError:
                raise NetlistError(f"unreadable value in line {line!r}") from None
    result = []
    for point, current in enumerate(PHOTOCURRENTS):
        for probe, gate in found:
            names = [f"{probe}[vds]", f"{probe}[vdss]", f"v({gate})"]
            missing = [name for name in names if (point, name) not in values]
            if missing:
                raise NetlistError(f"ngspice printed no {missing[0]} at {current * 1e6:g} uA")
            vds, vdss, gate_volts = (values[point, name] for name in names)
            if min(gate_volts, vdd - gate_volts) < RAIL_SHARE * vdd:
                continue
            result.append((abs(vds) - abs(vdss), probe, current))
    if not result:
        raise NetlistError("every device was taken for a switch")
    return result


def least(measured):
    return min(measured, key=lambda entry: entry[0])


def simulate(folder, name, deck):
    """ngspice's log of the deck, written and run as name.sp in folder; any error or a non-zero exit fails."""
    (folder / f"{name}.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|error:|Fatal)", line) or "Timestep too small" in line]
    if run.returncode or errors:
        raise NetlistError(f"ngspice failed in {folder}/{name}.log: {errors[0] if errors else f'exit code {run.returncode}'}")
    return log


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    top = Path("cells/anstil_analog.spice").resolve()
    front_end = Path("benches/analog_front_end.spice").resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    found = devices(netlist.read_text(), top.read_text(), front_end.read_text())
    deck = BENCH.format(header=os.environ["SIGNOFF_HEADER"], netlist=netlist, top=top, front_end=front_end,
                        first=f"{PHOTOCURRENTS[0]:g}", points=control(found))
    log = simulate(folder, "sat", deck)
    measured = margins(log, found, vdd)
    worst = least(measured)
    print(f"checked {len(measured) // len(PHOTOCURRENTS)} biased devices; least margin at {worst[1]} with {worst[2] * 1e6:g} uA")
    print(f"margin_mv = {worst[0] * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, KeyError, OSError) as error:
        sys.exit(f"sat: {error}")
