#!/usr/bin/env python3
"""Datasheet plots"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
# The run folder may be given, for a run made in a clean clone
RUN = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "diotra" / "spec"
CORNERS = ("tt", "ss_cold", "ff_hot")
SOURCE = "signoff run signoff/diotra.toml, reference core extracted from its drawing"


def table(path):
    if not path.is_file():
        sys.exit(f"plots: {path} is missing; run 'signoff run signoff/diotra.toml' first")
    return np.loadtxt(path).T


def save(figure, name):
    figure.text(0.01, 0.01, SOURCE, fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(ROOT / "doc" / name, dpi=80)
    print(f"wrote doc/{name}")


# Plot output over temperature
figure, axes = plt.subplots(figsize=(5, 3.2))
for corner in CORNERS:
    temperature, vout = table(RUN / "tempco" / corner / "sweep_nominal.txt")
    axes.plot(temperature, vout, label=corner)
axes.axhline(1.164, color="red", linewidth=0.8)
axes.axhline(1.236, color="red", linewidth=0.8)
axes.set_xlabel("temperature (C)")
axes.set_ylabel("VOUT (V)")
axes.set_title("Output at 1 mA with the code found at 27 C")
axes.legend()
save(figure, "tempco.png")

# Plot the load step
figure, axes = plt.subplots(figsize=(5, 3.2))
for corner in CORNERS:
    time, vout = table(RUN / "load_step" / corner / "vout.txt")
    axes.plot(time * 1e6, vout, label=corner)
axes.set_xlim(19, 45)
axes.set_xlabel("time (us)")
axes.set_ylabel("VOUT (V)")
axes.set_title("0.1 to 10 mA and back, 1 us edges")
axes.legend()
save(figure, "load_step.png")

# Plot the loop gain at 10 mA
figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(5, 4), sharex=True)
for load in ("0.0001", "0.01"):
    frequency, real, imaginary = table(RUN / "loop" / f"tt_iload_{load}" / "loop.txt")
    gain = real + 1j * imaginary
    magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=f"{float(load) * 1e3:g} mA")
    phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))))
magnitude.axhline(0, color="grey", linewidth=0.8)
magnitude.set_ylabel("loop gain (dB)")
magnitude.set_title("Loop gain at tt")
magnitude.legend()
phase.set_ylabel("phase (deg)")
phase.set_xlabel("frequency (Hz)")
save(figure, "loop.png")

# Plot the trim search at tt
columns = table(RUN / "trim" / "tt" / "trim.txt")
time, vout, tref, done = columns[0] * 1e6, columns[1], columns[3], columns[5]
supply = done.max() if done.max() > 1 else 1.8
code = sum((columns[7 + 2 * bit] > supply / 2) * (16 >> bit) for bit in range(5))
figure, (output, trial) = plt.subplots(2, 1, figsize=(5, 4), sharex=True)
output.plot(time, vout, label="VOUT")
output.plot(time, tref, label="TREF", linewidth=0.8)
output.set_ylim(1.15, 1.26)
output.set_ylabel("voltage (V)")
output.set_title("Trim search at tt, 1 mA")
output.legend()
trial.step(time, code, where="post", label="CODE")
trial.step(time, (done > supply / 2) * 31, where="post", label="DONE (high)", linewidth=0.8)
trial.set_ylabel("code")
trial.set_xlabel("time (us)")
trial.legend(loc="lower right")
save(figure, "trim.png")

# Plot the power-up of a programmed part at tt
columns = table(RUN / "fuse_startup" / "tt" / "power_up.txt")
time = columns[0] * 1e6
figure, axes = plt.subplots(figsize=(5, 3.2))
axes.plot(time, columns[1], label="VIN")
axes.plot(time, columns[3], label="pok", linewidth=0.8)
axes.plot(time, columns[5], label="rd", linewidth=0.8)
axes.plot(time, columns[7], label="VOUT")
axes.set_xlim(0, 30)
axes.set_xlabel("time (us)")
axes.set_ylabel("voltage (V)")
axes.set_title("Power-up of a part fused with code 25, 10 mA, tt")
axes.legend(loc="lower right")
save(figure, "power_up.png")

# Plot retention entry and exit at 1 mA, and the load step in retention
figure, (modes, step) = plt.subplots(2, 1, figsize=(5, 4.4))
for corner in CORNERS:
    columns = table(RUN / "retention_exit" / corner / "mode.txt")
    modes.plot(columns[0] * 1e6, columns[1], label=corner)
    time, vout = table(RUN / "retention_step" / corner / "vout.txt")
    step.plot(time * 1e6, vout, label=corner)
modes.set_xlim(12, 45)
modes.set_ylim(0.8, 1.3)
modes.set_ylabel("VOUT (V)")
modes.set_title("RET high from 16 to 30 us, 1 mA, TCLK stopped")
modes.legend(loc="lower right")
step.set_xlim(34, 47)
step.set_ylim(0.7, 1.0)
step.set_xlabel("time (us)")
step.set_ylabel("VOUT (V)")
step.set_title("0.01 to 1 mA in 1 us in retention")
save(figure, "retention.png")
