"""CREBS control logic reset test in Icarus: output bits left x or z after reset."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

import spice

RTL = spice.ROOT / "rtl"
FILE_LIST = "crebs_ctrl.f"
TESTBENCH = spice.ROOT / "tests" / "reset" / "tb_reset.sv"
TOP = "tb_reset"
RESULT = re.compile(r"^RESULT unknown_outputs (\d+)\s*$", re.M)


class ResetTestError(RuntimeError):
    pass


def sources(rtl=RTL):
    """The RTL files named in the file list, in order."""
    listing = Path(rtl) / FILE_LIST
    if not listing.is_file():
        raise ResetTestError(f"no file list {listing}")
    names = [line.strip() for line in listing.read_text().splitlines()]
    files = [Path(rtl) / name for name in names if name and not name.startswith(("#", "//"))]
    if not files:
        raise ResetTestError(f"{listing} names no file")
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise ResetTestError(f"missing RTL files: {', '.join(missing)}")
    return files


def parse_result(text):
    """The count from the testbench's one result line."""
    found = RESULT.findall(text)
    if len(found) != 1:
        raise ResetTestError(f"expected one result line, found {len(found)}")
    return int(found[0])


def unknown_outputs(folder, rtl=RTL, testbench=TESTBENCH):
    """Compile and run the reset testbench in folder and return the output bits left x or z."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} is not on the path")
    testbench = Path(testbench)
    if not testbench.is_file():
        raise ResetTestError(f"no testbench {testbench}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    image.unlink(missing_ok=True)

    # compile the RTL and the testbench
    spice.progress(f"compiling the reset test in {folder}")
    command = ["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", TOP]
    command += [str(path) for path in sources(rtl)] + [str(testbench)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise ResetTestError(f"iverilog failed ({compiled.returncode}): {compiled.stderr.strip()[:2000]}")

    # run it and read the result line
    spice.progress("running the reset test")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "run.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        # $fatal reports on stdout, so give its last lines when stderr is empty
        reason = ran.stderr.strip() or "\n".join(ran.stdout.strip().splitlines()[-3:])
        raise ResetTestError(f"vvp failed ({ran.returncode}): {reason[:2000]}")
    count = parse_result(ran.stdout)
    for line in ran.stdout.splitlines():
        if line.startswith("unknown "):
            spice.progress(line)
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=None)
    args = parser.parse_args(argv)
    folder = Path(args.folder) if args.folder else spice.ROOT / "build" / "run" / "rtl_reset"
    try:
        count = unknown_outputs(folder)
    except ResetTestError as error:
        spice.progress(f"failed: {error}")
        return 1
    spice.figure("unknown_outputs", count)
    return 0


if __name__ == "__main__":
    sys.exit(main())
