#!/usr/bin/env python3
# --------------------------------------------------------------------------
# compare_netlists.py
# Extracted biquad netlists compared device by device
# --------------------------------------------------------------------------
"""python3 layout/compare_netlists.py device|biquad [OUT]

device: one drawn transistor taken from Magic's netlist, simulated finger by
finger, merged with ng and merged with m, at tt.
biquad: the biquad alone in AC and noise on Magic's netlist, the ng merge
and the m merge (build/extracted/biquad_merged.spice), at tt.
fringe: outer fringe that each schematic cell's ng devices lack.
Runs go to OUT (default build/netlist), two ngspice processes at a time.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import merge  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MAGIC = ROOT / "build" / "extracted" / "magic" / "biquad.spice"
MERGED = ROOT / "build" / "extracted" / "biquad_merged.spice"
KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
OSDI = ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]
WORKERS = 2

TABLE_HZ = [1e6, 10e6, 100e6, 200e6, 300e6, 500e6, 1e9]

# drawn devices of the biquad: terminals in Magic's netlist as drain gate source body
DEVICES = [
    ("xm1p", "mid_n gate_p s1p vss", "nmos", 0.50, 0.60),
    ("xm2n", "mid_n outn s2n vss", "nmos", 0.50, 0.60),
    ("xl1p", "mid_p vbp vdd vdd", "pmos", 0.50, 0.60),
]


class CompareError(RuntimeError):
    pass


# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------

def spiceinit(folder):
    if not os.environ.get("PDK_ROOT"):
        raise CompareError("PDK_ROOT is not set")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in OSDI:
        path = KIT / "osdi" / f"{name}.osdi"
        if not path.is_file():
            raise CompareError(f"kit model {path} is missing")
        lines.append(f"osdi {path}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def kit_copy(folder):
    """Kit models with cfrw no longer divided by ng, for the device study only."""
    target = folder / "models"
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(KIT / "models", target)
    card = target / "sg13g2_moslv_parm.lib"
    text = card.read_text()
    patched = text.replace("'2e-16 / ng'", "2e-16").replace("'1e-16 / ng'", "1e-16")
    if patched.count("cfrw") != text.count("cfrw") or patched == text:
        raise CompareError("cfrw of the kit's card not found where expected")
    card.write_text(patched)
    return target


def run(folder, deck):
    log = folder / (Path(deck).stem + ".log")
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise CompareError(f"ngspice stopped on {folder / deck} with exit {result.returncode}")
    for marker in ("Error", "error:", "simulation(s) aborted", "Timestep too small"):
        if marker in text:
            raise CompareError(f"{folder / deck} reports '{marker}'")
    return text


def figures(text):
    found = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M))
    return {key: float(value) for key, value in found.items()}


def parallel(jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda job: run(*job), jobs))


# --------------------------------------------------------------------------
# Netlist forms
# --------------------------------------------------------------------------

def ng_form(lines):
    """The earlier merge: summed width and junctions, ng set to the count."""
    out = []
    for line in lines:
        found = merge.MOS.match(line)
        if not found:
            out.append(line)
            continue
        name, drain, gate, source, body, model, rest = found.groups()
        values = dict(word.split("=", 1) for word in rest.split())
        count = int(values.pop("m", "1"))
        sizes = {key: merge.number(values.pop(key)) * count for key in ("w",) + merge.JUNCTION}
        others = " ".join(f"{key}={value}" for key, value in values.items())
        summed = " ".join(f"{key}={value:.9g}" for key, value in sizes.items())
        out.append(f"{name} {drain} {gate} {source} {body} {model} {summed} ng={count} {others}")
    return out


def fingers_of(terminals):
    drain, gate, source, body = terminals.split()
    wanted = [f"{drain} {gate} {source} {body}", f"{source} {gate} {drain} {body}"]
    lines = []
    for line in MAGIC.read_text().split("\n"):
        found = merge.MOS.match(line)
        if found and " ".join(found.groups()[1:5]) in wanted:
            # a body on the source net stays on the source
            renamed = {body: "b", drain: "d", gate: "g", source: "s"}
            parts = line.split()
            parts[1:5] = [renamed[part] for part in parts[1:5]]
            lines.append(" ".join(parts))
    if not lines:
        raise CompareError(f"no finger on {terminals} in {MAGIC}")
    return lines


# --------------------------------------------------------------------------
# One transistor
# --------------------------------------------------------------------------

DEVICE_DECK = """{title}
.lib {library} mos_tt
.subckt device d g s b
{body}
.ends
vd d 0 dc {vd}
vg g 0 dc {vg}
vs s 0 dc {vs}
vb b 0 dc {vs}
x1 d g s b device
.control
set num_threads=1
op
let id_ua = abs(i(vd))*1e6
print id_ua
alter vg acmag=1
ac lin 1 1meg 1meg
let gm_ms = abs(real(i(vd)))*1e3
let cgg_ff = abs(imag(i(vg)))/(2*pi*1e6)*1e15
let cdg_ff = abs(imag(i(vd)))/(2*pi*1e6)*1e15
print gm_ms cgg_ff cdg_ff
alter vg acmag=0
alter vd acmag=1
ac lin 1 1meg 1meg
let gds_ms = abs(real(i(vd)))*1e3
let cdd_ff = abs(imag(i(vd)))/(2*pi*1e6)*1e15
print gds_ms cdd_ff
alter vd acmag=0
alter vs acmag=1
ac lin 1 1meg 1meg
let css_ff = abs(imag(i(vs)))/(2*pi*1e6)*1e15
print css_ff
.endc
.end
"""

DEVICE_FIGURES = ["id_ua", "gm_ms", "gds_ms", "cgg_ff", "cdg_ff", "cdd_ff", "css_ff"]


def device(out):
    folder = out / "device"
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    patched = kit_copy(folder)
    jobs, names = [], []
    for label, terminals, kind, gate_source, drain_source in DEVICES:
        fingers = fingers_of(terminals)
        kept, merged_lines = merge.merge(fingers)
        forms = {
            "fingers": (fingers, KIT / "models"),
            "ng": (ng_form(merged_lines), KIT / "models"),
            "m": (merged_lines, KIT / "models"),
            "ng_fringe": (ng_form(merged_lines), patched),
        }
        # PMOS decks put the source at the supply
        supply = 1.2 if kind == "pmos" else 0.0
        sign = -1 if kind == "pmos" else 1
        for form, (body, models) in forms.items():
            deck = f"{label}_{form}.spice"
            (folder / deck).write_text(DEVICE_DECK.format(
                title=f"{label} {form}", library=models / "cornerMOSlv.lib", body="\n".join(body),
                vs=supply, vg=supply + sign * gate_source, vd=supply + sign * drain_source))
            jobs.append((folder, deck))
            names.append((label, form, len(fingers), body))
    results = parallel(jobs)

    rows = {}
    for (label, form, count, body), text in zip(names, results):
        values = figures(text)
        missing = [name for name in DEVICE_FIGURES if name not in values]
        if missing:
            raise CompareError(f"{label} {form}: no {', '.join(missing)}")
        rows[(label, form)] = values
    lines = ["| Device | Fingers | Netlist | " + " | ".join(DEVICE_FIGURES) + " |",
             "|---|---|---|" + "---|" * len(DEVICE_FIGURES)]
    for (label, form, count, body) in names:
        values = rows[(label, form)]
        cells = " | ".join(f"{values[name]:.4g}" for name in DEVICE_FIGURES)
        lines.append(f"| {label} | {count} | {form} | {cells} |")
    print("\n".join(lines))
    print()
    for label, *_ in DEVICES:
        reference = rows[(label, "fingers")]
        for form in ("ng", "m", "ng_fringe"):
            worst = max(abs(rows[(label, form)][name] / reference[name] - 1)
                        for name in DEVICE_FIGURES if reference[name] != 0)
            print(f"{label} {form}: largest difference from fingers {100 * worst:.3f} %")


# --------------------------------------------------------------------------
# Biquad alone
# --------------------------------------------------------------------------

BIQUAD_DECK = """{title}
.lib {library}/cornerMOSlv.lib mos_tt
.lib {library}/cornerRES.lib res_typ
.lib {library}/cornerCAP.lib cap_typ
.include {netlist}
.temp 27
.options method=gear reltol=1e-4

vdd   vdd  0    1.2
vddq  vddq 0    1.2
ibn   vdd  vbn  100u
xmbn  vbn  vbn  0    0   sg13_lv_nmos w=10u l=0.5u ng=2
ibp   vbp  0    100u
xmbp  vbp  vbp  vdd  vdd sg13_lv_pmos w=20u l=0.5u ng=4

vcm   cm   0    0.55
vin   in   0    dc 0 ac 1
esp   sp   cm   in   0   0.5
esn   sn   cm   in   0   -0.5
rsp   sp   inp  200 noisy=0
rsn   sn   inn  200 noisy=0

xbq   inp  inn  outp outn cmfb1 cmfb1 cmfb2 cmfb2 vbn vbp vddq 0 biquad
clp   outp 0    40f
cln   outn 0    40f

.control
set num_threads=1
op
let supply_ma = -i(vddq)*1e3
let output_cm_v = (v(outp) + v(outn))/2
print supply_ma output_cm_v

ac dec 100 1meg 1g
let response = v(outp) - v(outn)
wrdata {name}_ac.txt response

noise v(outp, outn) vin lin 3 99meg 101meg
setplot noise1
let input_noise_100mhz_nv = inoise_spectrum[1]*1e9
print input_noise_100mhz_nv
noise v(outp, outn) vin dec 20 1meg 1g
setplot noise4
let input_noise_1m_1g_uv = inoise_total*1e6
print input_noise_1m_1g_uv
.endc
.end
"""


def read_response(path):
    frequency, response = [], []
    for line in path.read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        if len(words) != 3:
            raise CompareError(f"{path}: garbled line: {line}")
        frequency.append(float(words[0]))
        response.append(complex(float(words[1]), float(words[2])))
    if not frequency or frequency[-1] < 0.999e9:
        raise CompareError(f"{path}: sweep does not reach 1 GHz")
    return frequency, response


def at(frequency, response, target):
    """Complex response at target, linear in log frequency between sweep points."""
    for index in range(1, len(frequency)):
        if frequency[index] >= target * (1 - 1e-9):
            low, high = frequency[index - 1], frequency[index]
            if abs(high - target) <= 1e-9 * target:
                return response[index]
            share = math.log(target / low) / math.log(high / low)
            return response[index - 1] + share * (response[index] - response[index - 1])
    raise CompareError(f"{target} Hz is outside the sweep")


def signed(value, digits=4):
    """Fixed-point text that shows no minus sign on a rounded zero."""
    text = f"{value:+.{digits}f}"
    return text.replace("-", "+") if float(text) == 0 else text


def biquad(out):
    folder = out / "biquad"
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    for path in (MAGIC, MERGED):
        if not path.is_file():
            raise CompareError(f"{path} is missing (make build/extracted/biquad_merged.spice)")
    ng_netlist = folder / "netlist_ng.spice"
    ng_netlist.write_text("\n".join(ng_form(MERGED.read_text().split("\n"))))
    netlists = {"magic": MAGIC, "ng": ng_netlist, "m": MERGED}
    jobs = []
    for name, netlist in netlists.items():
        deck = f"biquad_{name}.spice"
        (folder / deck).write_text(BIQUAD_DECK.format(title=f"biquad {name}", library=KIT / "models",
                                                      netlist=netlist, name=name))
        jobs.append((folder, deck))
    texts = dict(zip(netlists, parallel(jobs)))

    responses = {name: read_response(folder / f"{name}_ac.txt") for name in netlists}
    reference_frequency, reference = responses["magic"]
    print("| Netlist | Supply (mA) | Output CM (V) | Noise at 100 MHz (nV/rtHz) | Noise 1 MHz to 1 GHz (uV) |")
    print("|---|---|---|---|---|")
    for name in netlists:
        values = figures(texts[name])
        keys = ["supply_ma", "output_cm_v", "input_noise_100mhz_nv", "input_noise_1m_1g_uv"]
        if any(key not in values for key in keys):
            raise CompareError(f"biquad {name}: a figure is missing")
        print(f"| {name} | " + " | ".join(f"{values[key]:.4g}" for key in keys) + " |")
    print()

    for name in ("ng", "m"):
        frequency, response = responses[name]
        if len(frequency) != len(reference_frequency):
            raise CompareError(f"{name}: sweep differs from Magic's")
        print(f"Netlist {name} against Magic's")
        print("| Frequency (MHz) | Magic's (V/V) | Merged (V/V) | Magnitude error (%) | Phase difference (deg) |")
        print("|---|---|---|---|---|")
        for target in TABLE_HZ:
            first = at(reference_frequency, reference, target)
            second = at(frequency, response, target)
            error = 100 * (abs(second) / abs(first) - 1)
            phase = math.degrees(math.remainder(math.atan2(second.imag, second.real)
                                                - math.atan2(first.imag, first.real), 2 * math.pi))
            print(f"| {target / 1e6:g} | {abs(first):.4f} | {abs(second):.4f} | {signed(error)} | {signed(phase)} |")
        errors = [abs(abs(b) / abs(a) - 1) for a, b in zip(reference, response)]
        phases = [abs(math.degrees(math.remainder(math.atan2(b.imag, b.real) - math.atan2(a.imag, a.real),
                                                  2 * math.pi))) for a, b in zip(reference, response)]
        worst = max(range(len(errors)), key=errors.__getitem__)
        print(f"largest magnitude error 1 MHz to 1 GHz: {100 * errors[worst]:.2e} % at "
              f"{frequency[worst] / 1e6:.4g} MHz, largest phase difference {max(phases):.2e} deg")
        print()


# --------------------------------------------------------------------------
# Schematic cells
# --------------------------------------------------------------------------

# outer fringe per um of finger width on each side, as the kit's cards give it for ng=1
FRINGE_PER_UM = {"sg13_lv_nmos": 2e-16, "sg13_lv_pmos": 1e-16}
SCHEMATIC_MOS = re.compile(r"^(x\S+)\s+(?:\S+\s+){4}(sg13_lv_[np]mos)\s+(.*)$", re.I)


def fringe(out):
    """Outer fringe that a schematic device with ng fingers lacks against ng drawn fingers."""
    print("| Cell | Devices with ng > 1 | Fringe lacking, both sides (fF) | Largest device | Its share (fF) |")
    print("|---|---|---|---|---|")
    for path in sorted((ROOT / "cells").glob("*.spice")):
        devices = []
        for line in path.read_text().split("\n"):
            found = SCHEMATIC_MOS.match(line.strip())
            if not found:
                continue
            name, model, rest = found.groups()
            values = dict(word.split("=", 1) for word in rest.split() if "=" in word)
            count = int(values.get("ng", "1"))
            multiplier = int(values.get("m", "1"))
            if count < 2:
                continue
            finger_um = merge.number(values["w"]) / count * 1e6
            lacking = 2 * (count - 1) * FRINGE_PER_UM[model] * finger_um * multiplier
            devices.append((lacking, name))
        if not devices:
            continue
        total = sum(lacking for lacking, _ in devices)
        largest = max(devices)
        print(f"| {path.stem} | {len(devices)} | {total * 1e15:.0f} | {largest[1]} | {largest[0] * 1e15:.1f} |")


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in ("device", "biquad", "fringe"):
        print(__doc__, file=sys.stderr)
        return 2
    out = Path(argv[2]) if len(argv) == 3 else ROOT / "build" / "netlist"
    try:
        {"device": device, "biquad": biquad, "fringe": fringe}[argv[1]](out.resolve())
    except (CompareError, merge.MergeError) as error:
        print(f"compare_netlists.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
