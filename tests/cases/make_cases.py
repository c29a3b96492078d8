"""Writes the test rawfiles in this folder: the RC divider, the RC noise and the noise parts from ngspice, and broken copies."""

import subprocess
from pathlib import Path

HERE = Path(__file__).resolve().parent


def main():
    subprocess.run(["ngspice", "-b", "rc_divider.sp"], cwd=HERE, check=True, capture_output=True)
    good = (HERE / "rc_divider.raw").read_bytes()
    (HERE / "cut_off.raw").write_bytes(good[: len(good) - 100])
    (HERE / "no_points.raw").write_bytes(good.replace(b"No. Points:", b"No. Pints:", 1))
    (HERE / "not_a_rawfile.raw").write_bytes(b"this is a log, not a rawfile\n")
    (HERE / "empty.raw").write_bytes(b"")
    ascii_text = (HERE / "rc_divider_ascii.raw").read_text()
    (HERE / "bad_value.raw").write_text(ascii_text.replace("e+00", "e+0x", 3))

    subprocess.run(["ngspice", "-b", "rc_noise.sp"], cwd=HERE, check=True, capture_output=True)
    noise = (HERE / "rc_noise.raw").read_bytes()
    (HERE / "rc_noise_cut_off.raw").write_bytes(noise[: len(noise) // 2])

    subprocess.run(["ngspice", "-b", "noise_parts.sp"], cwd=HERE, check=True, capture_output=True)


if __name__ == "__main__":
    main()
