# generates doc/channel_loss.png from an ngspice ac run of benches/package_trace.sp through benches/package_ports.sp
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
PORTS = ROOT / "benches" / "package_ports.sp"
OUTPUT = ROOT / "doc" / "channel_loss.png"

DECK = f"""channel loss and crosstalk
.include {PORTS}

vsrc src 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
ac lin 500 10e6 5e9
let loss = -db(2*v(out_d))
let fext = db(2*v(out_c))
let next = db(2*v(in_c))
wrdata response.txt loss fext next
.endc

.end
"""


def simulate():
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        sys.exit("ngspice is not on PATH")
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "channel.cir").write_text(DECK)
        subprocess.run([ngspice, "-b", "channel.cir"], cwd=folder, check=True, capture_output=True)
        data = np.loadtxt(Path(folder) / "response.txt", skiprows=1)

    return data[:, 0], data[:, 1], data[:, 2], data[:, 3]


def main():
    frequency, loss, fext, next_ = simulate()
    gigahertz = frequency / 1e9
    at_1ghz = int(np.argmin(abs(frequency - 1e9)))

    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3), dpi=100)

    left.plot(gigahertz, loss, color="tab:blue")
    left.set_ylabel("insertion loss (dB)")
    left.annotate(f"{loss[at_1ghz]:.2f} dB", (1, loss[at_1ghz]), xytext=(1.3, loss[at_1ghz] - 0.6))

    right.plot(gigahertz, fext, label="FEXT", color="tab:red")
    right.plot(gigahertz, next_, label="NEXT", color="tab:green")
    right.set_ylabel("crosstalk (dB)")
    right.legend(loc="lower right")

    for axes in (left, right):
        axes.axvline(1, color="grey", linestyle=":")
        axes.set_xlabel("frequency (GHz)")
        axes.set_xlim(0, 5)
        axes.grid(alpha=0.3)

    figure.suptitle("6 mm package pair, 50 ohm ports, 150 fF pads", fontsize=10)
    figure.tight_layout()
    figure.savefig(OUTPUT)


if __name__ == "__main__":
    main()
