"""Running ngspice from the command benches."""

import os
import re
import subprocess
from pathlib import Path

from epigap.model import DEFAULT_FINE

# Supply through 10 ohm, then the macro as every bench sees it
TESTBENCH = """\
vsup sup 0 {supply}
rsup sup vdd 10
.include {macro}
"""

# Control pins, each shifted to an AVDD-level copy PINh with its complement PINhb in epigap_shift
SHIFTED_PINS = ["trim0", "trim1", "trim2", "fine0", "fine1", "pwrdn"]

# Nets that fix the macro's state, for nodesets taken from a power-up transient. The inner
# nodes of the start-up pull-up and of the leakage mirror carry only nA, so a DC solve that
# starts them from 0 V can fail under mismatch; they are set as well
# (doc/failures/tc-sweep-nodeset.md).
STATE_NETS = [
    "vref", "xdut.a", "xdut.b", "xdut.kick", "xdut.sense", "xdut.pg",
    "xdut.xbias.pc", "xdut.xstartup.en", "xdut.xbias.xreplica.xa",
    "xdut.xstartup.u1", "xdut.xstartup.u2", "xdut.xstartup.u3", "xdut.xstartup.u4",
    "xdut.xstartup.u5", "xdut.xbias.xmirror.run",
    "xdut.xstartup.sm", "xdut.xbias.xmirror.voc", "xdut.xbias.xmirror.nac",
    "xdut.xbias.xreplica.xc", "xdut.xbias.xreplica.eb", "xdut.xleak.x", "xdut.xleak.y",
    "xdut.xshift.det", "xdut.xshift.detb", "xdut.xshift.force",
] + [f"xdut.{pin}h" for pin in SHIFTED_PINS] + [f"xdut.xshift.{pin}hb" for pin in SHIFTED_PINS]


class SimulationError(RuntimeError):
    """ngspice failed or printed something we cannot use."""


def environment():
    """Paths that signoff hands to a command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: Path(os.environ[name]) for name in names}


def write_spiceinit(folder):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]:
        if not (osdi / name).is_file():
            raise SimulationError(f"missing model library {osdi / name}")
        lines.append(f"osdi {osdi / name}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, name, folder):
    """Run one deck in batch mode and return its output; any error fails."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    # Warnings from the first operating-point attempts are normal. Errors and failed
    # measures are not, because ngspice goes on after them with stale values.
    bad = [line for line in output.splitlines()
           if re.search(r"^\s*Error|failed!|doAnalyses|[Tt]imestep too small", line)]
    if bad:
        raise SimulationError(f"{name}: " + " | ".join(bad[:3]))
    return output


def read_values(output, names):
    """Values printed as 'name = number' by meas or print."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE)
        if len(found) != 1:
            raise SimulationError(f"expected one value of {name}, found {len(found)}")
        values[name] = float(found[0])
    return values


def deck_head(title, includes):
    lines = [f"* {title}"]
    lines += [f".include {path}" for path in includes]
    lines.append(".option reltol=1e-4")
    return "\n".join(lines) + "\n"


def powerup_deck(paths, code, temp, title, fine=DEFAULT_FINE):
    """The macro with its supply ramped from 0 V in 10 us, up to its control block."""
    temp_line = f".temp {temp}\n" if temp is not None else ""
    deck = deck_head(title, [paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"], paths["cells"]])
    deck += temp_line + f".param code={code} fine={fine} cload=0\n"
    return deck + TESTBENCH.format(supply="pwl(0 0 10u {vdd})", macro=paths["macro"])


def powerup_state(paths, folder, code, temp=None, name="powerup", step="100n", fine=DEFAULT_FINE):
    """Node voltages after a power-up from 0 V, for nodesets of a DC run."""
    deck = powerup_deck(paths, code, temp, "epigap power-up", fine)
    deck += ".control\nsave " + " ".join(f"v({net})" for net in STATE_NETS) + "\n"
    deck += f"tran 20n 150u 0 {step}\n"
    for index, net in enumerate(STATE_NETS):
        deck += f"meas tran state{index} find v({net}) at=150u\n"
    deck += ".endc\n.end\n"
    output = run(deck, name, folder)
    values = read_values(output, [f"state{index}" for index in range(len(STATE_NETS))])
    return {net: values[f"state{index}"] for index, net in enumerate(STATE_NETS)}


def powerup_state_retried(paths, folder, code, temp=None, fine=DEFAULT_FINE, name="powerup"):
    """powerup_state with a finer step limit where the first stalls.

    Some power-ups at ff_hot stop with "Timestep too small" just after the ramp, at the kick's
    release, and the same deck runs with a 50 ns limit (doc/failures/tc-sweep-operating-point.md).
    """
    for step in ["100n", "50n", "20n"]:
        try:
            return powerup_state(paths, folder, code, temp=temp, name=f"{name}_{step}", step=step,
                                 fine=fine)
        except SimulationError:
            print(f"# power-up with a {step} step limit stopped, see {name}_{step}.log")
    raise SimulationError(f"{name}: the power-up stopped at every step limit")


def powerup_nodes(paths, folder, code, temp, name="powerup_nodes", fine=DEFAULT_FINE):
    """Every node voltage, internal ones too, after a power-up from 0 V, for nodesets."""
    deck = powerup_deck(paths, code, temp, "epigap power-up, every node", fine)
    deck += f".control\nsave v(vref)\ntran 20n 150u 0 100n\nwrnodev {name}.txt\n.endc\n.end\n"
    run(deck, name, folder)
    return read_nodes(Path(folder) / f"{name}.txt")


def read_nodes(path):
    """Node voltages of a wrnodev file, which writes one '.ic v(node) = value' line a node."""
    if not Path(path).is_file():
        raise SimulationError(f"{path}: missing, so ngspice wrote no node voltages")
    nodes = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic v\(([^()\s]+)\) = ([-+0-9.eE]+)", line.strip())
        if not match:
            raise SimulationError(f"{path}:{number}: not a node voltage: {line!r}")
        try:
            nodes[match.group(1)] = float(match.group(2))
        except ValueError:
            raise SimulationError(f"{path}:{number}: bad number {match.group(2)!r}") from None
    if not nodes:
        raise SimulationError(f"{path}: no node voltages")
    return nodes


def nodeset(state):
    return ".nodeset " + " ".join(f"v({net})={value:.6g}" for net, value in state.items()) + "\n"
