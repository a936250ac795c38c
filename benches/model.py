#!/usr/bin/env python3
"""Output model against the transistors"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

# Import the model package ahead of the benches, because this script's own name would shadow it
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import FULL_SCALE, Model, ModelError, TAPS, worst_gap_pct  # noqa: E402
from model.ldo import SEARCH_TEMPERATURE, polynomial  # noqa: E402
from model.fit import fit_polynomial, loop_error, ratio_column, sample_statistics  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError, read_table  # noqa: E402
import tempco  # noqa: E402
from tempco import BenchError, deck_head, environment, simulate  # noqa: E402

SAMPLES = 30
LOOP_SEEDS = range(101, 101 + SAMPLES)
COMPARATOR_SEEDS = range(201, 201 + SAMPLES)
RATIO_TEMPERATURES = (-40.0, 27.0, 85.0)
POLYNOMIAL_DEGREE = 4
SEARCH_LIMIT = 0.03
SEARCH_STEPS = 12

# The logic moves the code on a falling edge of the 4 us TCLK and the comparator decides on the next rising one
DECISION_DELAY = 2e-6
FALL_STEP = 1e-6
RISE_STEP = 9e-6
SETTLING_END = 17e-6

# The reference's output resistance: 3 units above VREF against 12 below, 150 kohm each
VREF_SOURCE_RESISTANCE = "360k"


def mismatch_head(head, seed):
    """The deck head with the kit's mismatch switched on and a fixed seed."""
    text, switched = re.subn(r"(?m)^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", head)
    text, seeded = re.subn(r"(?mi)^\.option seed=\S+\s*$", f".option seed={seed}", text)
    if switched != 1 or seeded != 1:
        raise BenchError("the signoff header no longer holds one mismatch switch and one seed line")
    return text


def loop_circuit(level, ladder="xladder vin 0 dtop dbot fb vin 0 0 0 0 vin ladder"):
    return f"""
* supply and load
vin vin 0 {{vdd}}
iload vout 0 1m
cload vout 0 200p

* reference for the amplifier's bias, its own output left on its divider
xref vin 0 vref_cell vret_cell ibn ref

* VREF from a source through the reference's output resistance
vref vref_source 0 {level:.6f}
rref vref_source vref {VREF_SOURCE_RESISTANCE}

* amplifier, pass device and ladder at the reset code with HALF high
xea vin 0 fb vref vret_cell gate vout ibn isns 0 ea
xpass vin 0 gate vout vout dtop dbot isns 0 pass
{ladder}
cw_gate gate 0 30f
cw_fb fb 0 30f
cw_vref vref 0 50f
cw_vout vout 0 300f
"""


def reference_deck(head):
    return f"""* reference over temperature
{head}
vin vin 0 {{vdd}}
xref vin 0 vref vret ibn ref

* load ibn with the amplifier's bias diode and vref with its input gate
xbias ibn ibn vin vin sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate vin vref vin vin sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
cw_vref vref 0 50f

.control
set num_threads=1
dc temp -40 85 5
wrdata reference_sweep.txt v(vref)
.endc
.end
"""


def ratio_deck(head):
    # Drive the tap select from one swept source, a bit per level through 1 kohm
    bits = []
    for bit in range(6):
        bits.append(f"bbit{bit} drive{bit} 0 v={{vdd}}*(floor((v(tap)+0.25)/{2**bit}) - 2*floor((v(tap)+0.25)/{2**(bit + 1)}))")
        bits.append(f"rbit{bit} drive{bit} bit{bit} 1k")
    runs = []
    for temperature in RATIO_TEMPERATURES:
        runs.append(f"option temp={temperature:g}")
        runs.append(f"dc vtap 0 {TAPS - 1} 1")
        runs.append(f"wrdata {ratio_name(temperature)} v(fb) v(vout)")
    newline = "\n"
    return f"""* divider ratio at every tap
{head}
vin vin 0 {{vdd}}

* VOUT from a source through 10 ohm, pass device held off
vout_source vout_source 0 1.2
rout vout_source vout 10
xpass vin 0 vin vout vout dtop dbot isns 0 pass
xsense isns isns 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xladder vin 0 dtop dbot fb bit5 bit4 bit3 bit2 bit1 bit0 ladder
cw_fb fb 0 30f

* tap select, HALF is the lowest bit
vtap tap 0 0
{newline.join(bits)}

.control
set num_threads=1
{newline.join(runs)}
.endc
.end
"""


def ratio_name(temperature):
    return f"ratio_{'m' if temperature < 0 else ''}{abs(temperature):g}.txt"


def loop_sweep_deck(head, level):
    # Step 12.5 C, because every point of a temperature sweep starts its operating point afresh
    return f"""* regulation error over temperature
{head}
{loop_circuit(level)}
.control
set num_threads=1
dc temp -40 85 12.5
wrdata loop_sweep.txt v(fb) v(vref) v(vout)
.endc
.end
"""


def loop_sample_deck(head, level, seed):
    return f"""* reference, amplifier and divider under mismatch, seed {seed}
{mismatch_head(head, seed)}
.temp 27
{loop_circuit(level)}
.control
set num_threads=1
op
wrdata loop_{seed}.txt v(vref_cell) v(fb) v(vref) v(vout)
.endc
.end
"""


def settling_deck(head, level):
    # Step the trial code as the search does, 16 to 24 (output falls), then to 20 (output rises)
    ladder = "xladder vin 0 dtop dbot fb bit4 bit3 bit2 bit1 bit0 half ladder"
    return f"""* output settling between trials, HALF low
{head}
.temp 27
{loop_circuit(level, ladder)}
* code bits with the logic's 2 ns edges, through 1 kohm
vbit4 drive4 0 {{vdd}}
rbit4 drive4 bit4 1k
vbit3 drive3 0 pwl(0 0 {FALL_STEP:g} 0 {FALL_STEP + 2e-9:g} {{vdd}} {RISE_STEP:g} {{vdd}} {RISE_STEP + 2e-9:g} 0)
rbit3 drive3 bit3 1k
vbit2 drive2 0 pwl(0 0 {RISE_STEP:g} 0 {RISE_STEP + 2e-9:g} {{vdd}})
rbit2 drive2 bit2 1k
vlow low 0 0
rbit1 low bit1 1k
rbit0 low bit0 1k
rhalf low half 1k

.control
set num_threads=1
save v(vout)
tran 10n {SETTLING_END:g}
wrdata settling.txt v(vout)
.endc
.end
"""


def noise_deck(head):
    return f"""* output noise at 1 mA
{head}
.temp 27
vin vin 0 dc {{vdd}} ac 1
iload vout 0 1m
cload vout 0 200p
vtref tref_source 0 1.2
rtref tref_source tref 1k
vclk tclk 0 0
xdut vin 0 vout tref tclk dec vin 0 0 0 0 vin 0 diotra_analog

.control
set num_threads=1
noise v(vout) vin dec 20 10 10meg
setplot noise2
wrdata noise.txt onoise_total
.endc
.end
"""


def comparator_deck(head, name):
    return f"""* comparator trip point, {name}
{head}
.temp 27
vsup vin 0 {{vdd}}

* tester reference through its 1 kohm
vtref tref 0 1.2
rtref tref inn 1k

* output node under test
vinp inp_source 0 1.2
rout inp_source inp 100
cout inp 0 200p

* wire loads and the tester clock
cwinp inp 0 20f
cwinn inn 0 20f
cwclk clk 0 10f
cwdec dec 0 10f
vclk clk_source 0 pulse(0 {{vdd}} 1u 2n 2n 1.998u 4u)
rclk clk_source clk 50

xdut vin 0 inp inn clk dec comparator

* logic input on dec
xldn decb dec 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xldp decb dec vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
set lo = -{SEARCH_LIMIT}
set hi = {SEARCH_LIMIT}

* search the trip point, one decision a run
repeat {SEARCH_STEPS}
  let mid = ($lo + $hi)/2
  set trial = "$&mid"
  alter vinp dc = 1.2 + $trial
  tran 5n 1.5u
  let level = v(dec)[length(v(dec))-1]
  let vhalf = v(vin)[0]/2
  if level > vhalf
    set hi = $trial
  else
    set lo = $trial
  end
  destroy all
end
let offset = ($lo + $hi)/2
wrdata {name}.txt offset
.endc
.end
"""


def operating_point(folder, name, count):
    """Values of one operating point written by wrdata, a column pair a vector."""
    table = read_table(folder / name, [2 * index + 1 for index in range(count)], least=1)
    return table[:, 0]


def trip_point(folder, name):
    offset = float(read_table(folder / f"{name}.txt", [1], least=1)[0][0])
    if abs(offset) > SEARCH_LIMIT * 0.99:
        raise BenchError(f"{name}: the trip-point search ran into its end at {offset * 1e3:.1f} mV")
    return offset


def reference_fit(head, folder):
    print("model: running the reference sweep", flush=True)
    simulate(reference_deck(head), folder, "model_reference")
    temperature, vref = read_table(folder / "reference_sweep.txt", [0, 1])
    return fit_polynomial("reference", temperature, vref, POLYNOMIAL_DEGREE)


def ratio_table(head, folder):
    print("model: running the divider at every tap", flush=True)
    simulate(ratio_deck(head), folder, "model_ratio")
    columns = []
    for temperature in RATIO_TEMPERATURES:
        tap_index, fb, _, vout = read_table(folder / ratio_name(temperature), [0, 1, 2, 3])
        columns.append(ratio_column(f"ratio at {temperature:g} C", tap_index, fb, vout))
    return np.array(columns).T


def loop_fit(head, folder, level):
    print("model: running the loop over temperature", flush=True)
    simulate(loop_sweep_deck(head, level), folder, "model_loop")
    temperature, fb, vref = read_table(folder / "loop_sweep.txt", [0, 1, 3])
    return fit_polynomial("loop", temperature, loop_error(fb, vref), POLYNOMIAL_DEGREE)


def settling(head, folder, level):
    print("model: running the output settling between trials", flush=True)
    simulate(settling_deck(head, level), folder, "model_settling")
    return settling_shares(*read_table(folder / "settling.txt", [0, 1]))


def settling_shares(time, vout):
    """Share of each code step still left when the comparator decides, rising and falling."""
    def level_before(moment):
        window = (time > moment - 0.2e-6) & (time < moment - 0.02e-6)
        if not window.any():
            raise BenchError(f"model_settling: no samples before {moment * 1e6:g} us")
        return float(np.mean(vout[window]))

    start, fallen, risen = level_before(FALL_STEP), level_before(RISE_STEP), level_before(SETTLING_END)
    if min(abs(start - fallen), abs(fallen - risen)) < 10e-3:
        raise BenchError("model_settling: the code steps did not move the output")
    drift = abs(np.interp(SETTLING_END - 1e-6, time, vout) - risen)
    if drift > 0.01 * abs(fallen - risen):
        raise BenchError("model_settling: the output has not settled by the end of the run")
    fall = (np.interp(FALL_STEP + DECISION_DELAY, time, vout) - fallen) / (start - fallen)
    rise = (np.interp(RISE_STEP + DECISION_DELAY, time, vout) - risen) / (fallen - risen)
    return float(rise), float(fall)


def output_noise(head, folder):
    print("model: running the output noise (an estimate, ngspice has no periodic noise analysis)", flush=True)
    simulate(noise_deck(head), folder, "model_noise")
    noise = float(read_table(folder / "noise.txt", [1], least=1)[0][0])
    if not 0 < noise < 0.1:
        raise BenchError(f"model_noise: {noise:g} V rms is not an output noise")
    return noise


def loop_samples(head, folder, level):
    print(f"model: running {SAMPLES} mismatch samples of the reference, amplifier and divider", flush=True)
    reference, offset, ratio = [], [], []
    for seed in LOOP_SEEDS:
        simulate(loop_sample_deck(head, level, seed), folder, f"model_loop_{seed}")
        vref_cell, fb, vref, vout = operating_point(folder, f"loop_{seed}.txt", 4)
        reference.append(vref_cell)
        offset.append(fb - vref)
        ratio.append(fb / vout)
    return np.array(reference), np.array(offset), np.array(ratio)


def comparator_samples(head, folder):
    print("model: running the comparator trip point, nominal devices", flush=True)
    simulate(comparator_deck(head, "trip_nominal"), folder, "model_trip_nominal")
    nominal = trip_point(folder, "trip_nominal")
    print(f"model: running {SAMPLES} mismatch samples of the comparator", flush=True)
    offsets = []
    for seed in COMPARATOR_SEEDS:
        name = f"trip_{seed}"
        simulate(comparator_deck(mismatch_head(head, seed), name), folder, f"model_{name}")
        offsets.append(trip_point(folder, name))
    return nominal, np.array(offsets)


def environment_record():
    names = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_RES", "SIGNOFF_CAP")
    return {name.removeprefix("SIGNOFF_").lower(): os.environ.get(name, "") for name in names}


def main():
    try:
        header, netlist, folder = environment()
        head = deck_head(header, netlist, folder)

        # Characterise the blocks
        vref_coefficients, vref_residual = reference_fit(head, folder)
        model_vref = float(polynomial(vref_coefficients, SEARCH_TEMPERATURE))
        table = ratio_table(head, folder)
        loop_coefficients, loop_residual = loop_fit(head, folder, model_vref)
        settle_rise, settle_fall = settling(head, folder, model_vref)
        noise = output_noise(head, folder)
        reference, amp_offset, ratio = loop_samples(head, folder, model_vref)
        offset_nominal, offsets = comparator_samples(head, folder)

        # Fit the model
        print("model: fitting", flush=True)
        vref_mean, vref_sigma = sample_statistics("reference samples", reference, SAMPLES)
        _, amp_offset_sigma = sample_statistics("amplifier samples", amp_offset, SAMPLES)
        ratio_mean, ratio_sigma = sample_statistics("divider samples", ratio, SAMPLES)
        offset_mean, offset_sigma = sample_statistics("comparator samples", offsets, SAMPLES)
        model = Model(vref_coefficients=vref_coefficients, loop_coefficients=loop_coefficients,
                      ratio_temperatures=list(RATIO_TEMPERATURES), ratio_table=table.tolist(),
                      offset_mean=offset_mean, offset_sigma=offset_sigma, noise_rms=noise,
                      vref_sigma=vref_sigma / vref_mean, ratio_sigma=ratio_sigma / ratio_mean,
                      amp_offset_sigma=amp_offset_sigma, settle_rise=settle_rise, settle_fall=settle_fall)

        # Run the transistors
        print("model: running the transistor search at 27 C and the temperature sweep", flush=True)
        code = tempco.search(head, folder, "nominal", 0.0)
        temperature, vout = tempco.sweep(head, folder, "nominal", code)

        # Compare at the transistors' code
        curve = model.vout(temperature, code, 1)
        model_code = int(model.search(offset=offset_nominal))
        figures = {
            "tempco_error_pct": worst_gap_pct(curve, vout),
            "code_match": float(model_code == code),
            "untrimmed_3sigma_pct": model.untrimmed_3sigma_pct(),
            "offset_mean_mv": offset_mean * 1e3,
            "offset_sigma_mv": offset_sigma * 1e3,
            "amp_offset_sigma_mv": amp_offset_sigma * 1e3,
            "vref_sigma_pct": model.vref_sigma * 100,
            "vref_drift_ppm": model.vref_drift_ppm(),
            "step_pct": model.step_pct(),
            "noise_uv": noise * 1e6,
            "settle_rise_pct": settle_rise * 100,
            "settle_fall_pct": settle_fall * 100,
            "code": float(code),
            "model_code": float(model_code),
            "offset_nominal_mv": offset_nominal * 1e3,
            "ratio_sigma_pct": model.ratio_sigma * 100,
            "vout_untrimmed": model.untrimmed(),
        }
        bad = [name for name, value in figures.items() if not math.isfinite(value)]
        if bad:
            raise ModelError(f"figures not finite: {', '.join(bad)}")

        # Record the parameters for the yield record
        record = {
            "model": model.to_dict(),
            "corner": environment_record(),
            "transistors": {"code": code, "temperature": temperature.tolist(), "vout": vout.tolist()},
            "figures": figures,
            "fit_residual_v": {"vref": vref_residual, "loop": loop_residual},
            "note": "noise_rms is an estimate from .noise, because ngspice has no periodic noise analysis",
        }
        (folder / "model_parameters.json").write_text(json.dumps(record, indent=1) + "\n")

        print(f"model: largest gap {figures['tempco_error_pct']:.3f}% of {FULL_SCALE} V at code {code}, "
              f"modelled search finds {model_code}")
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    except (BenchError, MeasureError, ModelError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
