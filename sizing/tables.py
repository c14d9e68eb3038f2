import argparse
import concurrent.futures
import os
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"

LEVEL = {None: "typ", "wcs": "wcs", "bcs": "bcs"}
MOS_LENGTHS_UM = [0.13, 0.26, 0.5, 1.0]

# both tables drive the control terminal with an AC voltage and short the output,
# so h21 = i_out/i_in and fT = f |h21| well above the beta corner
PROBE_HZ = 20e9
# gm is read above the HBT's thermal pole (a few tens of MHz) and below its beta corner
GM_HZ = 100e6


def corners():
    limits = tomllib.loads((ROOT / "signoff/loira.limits.toml").read_text())
    return limits["corner"]


def header(corner):
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {MODELS}/cornerRES.lib res_{LEVEL[corner.get('res')]}",
        f".lib {MODELS}/cornerCAP.lib cap_{LEVEL[corner.get('cap')]}",
        f".lib {MODELS}/cornerHBT.lib hbt_{LEVEL[corner.get('hbt')]}",
        f".temp {corner['temp']}",
    ])


def npn_deck(corner, nx):
    return f"""* npn13G2 Nx={nx}
{header(corner)}
xq c b 0 0 npn13G2 Nx={nx}
vce c 0 1.2
vbe b 0 dc 0.7 ac 1
.control
set num_threads=1
let v = 0.70
while v < 1.0
  alter vbe dc = v
  op
  let ic = -i(vce)
  let ib = -i(vbe)
  ac lin 1 {GM_HZ} {GM_HZ}
  let gm = real(-i(vce))
  ac lin 1 {PROBE_HZ} {PROBE_HZ}
  let ft = {PROBE_HZ} * abs(i(vce) / i(vbe))
  echo ROW $&v $&op1.ic $&ac1.gm $&ft $&op1.ib
  destroy all
  let v = v + 0.005
end
.endc
.end
"""


def mos_deck(corner, kind, length_um):
    sign = "" if kind == "nmos" else "-"
    # 1 um wide, 1 finger, junctions of a 0.34 um diffusion end
    area = 1e-6 * 0.34e-6
    perimeter = 2 * (1e-6 + 0.34e-6)
    return f"""* sg13_lv_{kind} L={length_um}u
{header(corner)}
xm d g 0 0 sg13_lv_{kind} w=1u l={length_um}u ng=1 as={area} ad={area} ps={perimeter} pd={perimeter}
vds d 0 {sign}0.6
vgs g 0 dc 0 ac 1
.control
set num_threads=1
let v = 0.1
while v < 1.21
  alter vgs dc = {sign}v
  op
  let id = abs(i(vds))
  ac lin 1 {GM_HZ} {GM_HZ}
  let gm = abs(real(i(vds)))
  ac lin 1 {PROBE_HZ} {PROBE_HZ}
  let ft = {PROBE_HZ} * abs(i(vds) / i(vgs))
  echo ROW $&v $&op1.id $&ac1.gm $&ft
  destroy all
  let v = v + 0.02
end
.endc
.end
"""


def run(job):
    name, deck, columns, folder = job
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    rows = [line.split()[1:] for line in result.stdout.splitlines()
            if line.startswith("ROW ")]
    if result.returncode != 0 or not rows:
        raise RuntimeError(f"{folder / name}: ngspice failed\n{result.stdout[-2000:]}")
    lines = [",".join(columns)] + [",".join(row) for row in rows]
    (folder / f"{name}.csv").write_text("\n".join(lines) + "\n")
    return folder / f"{name}.csv"


def jobs(out):
    for corner in corners():
        folder = out / corner["name"]
        for nx in range(1, 5):
            yield (f"npn13g2_nx{nx}", npn_deck(corner, nx),
                   ["vbe_v", "ic_a", "gm_s", "ft_hz", "ib_a"], folder)
        for kind in ("nmos", "pmos"):
            for length in MOS_LENGTHS_UM:
                yield (f"{kind}_l{length}", mos_deck(corner, kind, length),
                       ["vgs_v", "id_a_per_um", "gm_s_per_um", "ft_hz"], folder)


def main():
    parser = argparse.ArgumentParser(description="Build fT and gm/ID sizing tables for npn13G2 and sg13_lv MOS with ngspice")
    parser.add_argument("--out", default=str(ROOT / "build/tables"))
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    # ngspice reads the OSDI models from a .spiceinit beside each deck
    for corner in corners():
        folder = out / corner["name"]
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(
            f"osdi '{OSDI}/psp103.osdi'\nosdi '{OSDI}/psp103_nqs.osdi'\nosdi '{OSDI}/r3_cmc.osdi'\n")
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for path in pool.map(run, jobs(out)):
            print(path.relative_to(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
