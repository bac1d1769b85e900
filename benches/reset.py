#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class BenchError(Exception):
    pass


def run(folder, rtl=ROOT / "rtl"):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")
    sources = sorted(str(path) for path in Path(rtl).glob("*.sv"))
    if not sources:
        raise BenchError(f"no RTL in {rtl}")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-s", "reset_bench", "-o", str(image), *sources,
                            str(ROOT / "benches" / "reset.sv")], capture_output=True, text=True)
    (folder / "iverilog.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise BenchError(f"iverilog failed: {built.stderr.strip()[:300]}")
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "vvp.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode}")
    lines = done.stdout.splitlines()
    if "# reset bench finished" not in lines:
        raise BenchError("the testbench did not run to its end")
    figures = [line for line in lines if re.fullmatch(r"unknown_outputs = \d+", line)]
    if len(figures) != 1:
        raise BenchError(f"expected one unknown_outputs line, found {len(figures)}")
    return [line for line in lines if line.startswith("#")] + figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset")) / "reset"
    try:
        lines = run(folder)
    except BenchError as problem:
        print(f"reset bench failed: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
