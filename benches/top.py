import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
BITS = 5
TOP_LINE = ("xtop lo d1p d1n d0p d0n sel frc1 frc0 clamp s00 s11 s01 swp lvl cclk l4 l3 l2 l1 l0 "
            "t4 t3 t2 t1 t0 q rfout vdet vcc25 vcc15 vdd 0 loira_top")


class BenchError(RuntimeError):
    """A simulation that failed or stopped early."""


def bit_params(prefix, code):
    """One .param line giving each bit of a 5-bit code as 0 or 1."""
    if not 0 <= code < 2 ** BITS:
        raise ValueError(f"code {code} is out of range")
    return ".param " + " ".join(f"{prefix}{bit}={(code >> bit) & 1}" for bit in reversed(range(BITS)))


def includes(header, netlist):
    """The corner's models and listed cells, then the levels above them that the netlist lacks."""
    listed = pathlib.Path(netlist).read_text().lower()
    paths = [header, netlist]
    for cell in ("loira_txcore", "loira_top"):
        if not re.search(rf"^\s*\.subckt\s+{cell}\s", listed, re.M):
            paths.append(ROOT / f"cells/{cell}.spice")
    return "\n".join(f".include {path}" for path in paths)


def included_files(deck):
    """Every file a deck includes, in order, so a reader sees the cells it ran."""
    return [line.split(None, 1)[1].strip() for line in pathlib.Path(deck).read_text().splitlines()
            if line.lower().startswith(".include ")]


def mission_deck(title, header, netlist, level, body):
    """loira_top in mission mode at a level code, with a bench body: a file in benches/ or the text itself."""
    if body.endswith(".inc"):
        body = (ROOT / "benches" / body).read_text().replace("$ROOT", str(ROOT))
    return "\n".join([
        title,
        includes(header, netlist),
        bit_params("lbit", level),
        f".include {ROOT / 'benches/mission.inc'}",
        body,
        ".end",
        "",
    ])


def run(work, deck):
    """Write and run one deck in its own folder; fails on any ngspice error."""
    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.sp").write_text(deck)
    with open(work / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    text = (work / "run.log").read_text()
    problem = re.search(r"^\s*error.*$|^.*(timestep too small|simulation\(s\) aborted|transient op).*$", text, re.M | re.I)
    # Newton may meet a singular matrix on its first try at the operating point; that
    # counts only where no gmin or source stepping completes after it
    lower = text.lower()
    stepped = max(lower.rfind("gmin stepping completed"), lower.rfind("source stepping completed"))
    if not problem and lower.rfind("singular matrix") > stepped:
        problem = re.search(r"^.*singular matrix.*$", text, re.M | re.I)
    if done.returncode != 0 or problem:
        line = problem.group(0).strip() if problem else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed in {work}: {line}")
    return work


# The PTAT reference has a zero-current state, and a failed operating point can land
# there through ngspice's transient fallback; its emitter resistor then carries nothing.
BIAS_NODE = "xtop.xbias.core_emitter"
BIAS_RUNNING_V = 0.02


def check_bias(volts, where):
    """Fail unless the PTAT reference's emitter resistor carries its running current."""
    if not volts > BIAS_RUNNING_V:
        raise BenchError(f"the bias reference is not running in {where} ({1e3 * volts:.2f} mV "
                         f"across its emitter resistor, against more than {1e3 * BIAS_RUNNING_V:.0f} mV)")
    print(f"# bias reference running in {where}: {1e3 * volts:.1f} mV across its emitter resistor")
