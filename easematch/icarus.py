"""Compile and run a SystemVerilog bench in Icarus, keeping both logs in the run folder."""

import shutil
import subprocess


class IcarusError(RuntimeError):
    pass


def run(sources, folder, name, defines=(), plusargs=()):
    """Standard output of the bench; a missing tool, a compile error or a non-zero exit is an IcarusError."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise IcarusError(f"{tool} is not on PATH")
    program = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", *defines, "-o", str(program), *map(str, sources)],
                              capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise IcarusError(f"iverilog failed on {name}:\n{compiled.stderr}")
    done = subprocess.run(["vvp", "-n", str(program), *plusargs], stdin=subprocess.DEVNULL, capture_output=True,
                          text=True, cwd=folder)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise IcarusError(f"vvp failed on {name} with exit {done.returncode}; see {folder / f'{name}.log'}")
    return done.stdout
