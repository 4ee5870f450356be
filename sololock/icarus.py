# ===========================================================================
# sololock/icarus.py : Icarus runs and counts for the logic benches
# ===========================================================================
import os
import re
import shutil
import subprocess


class IcarusError(RuntimeError):
    pass


def tool(name):
    found = shutil.which(name)
    if found is None:
        raise IcarusError(f"{name} is not on PATH")
    return found


def run(top, sources, folder, name):
    """Compile `sources` with iverilog -g2012 around `top`, run it with vvp, return its output.

    Both logs are kept in `folder` as NAME.compile.log and NAME.log. A
    missing tool, a compile error or a non-zero exit raises IcarusError.
    """
    compiler, simulator = tool("iverilog"), tool("vvp")
    for source in sources:
        if not os.path.isfile(source):
            raise IcarusError(f"missing source {source}")
    image = os.path.join(folder, f"{name}.vvp")
    done = subprocess.run([compiler, "-g2012", "-o", image, "-s", top] + list(sources),
                          capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.compile.log"), "w") as handle:
        handle.write(done.stdout + done.stderr)
    if done.returncode != 0 or not os.path.isfile(image):
        raise IcarusError(f"iverilog exited {done.returncode} on {top}")

    done = subprocess.run([simulator, "-n", image], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    if done.returncode != 0:
        raise IcarusError(f"vvp exited {done.returncode} on {top}")
    return output


def read_count(output, name):
    """The one count `NAME = N` in a bench's output.

    A count that is missing, printed twice, negative or not a whole number
    raises IcarusError.
    """
    lines = [line for line in output.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if not lines:
        raise IcarusError(f"no line {name} = N")
    if len(lines) > 1:
        raise IcarusError(f"{len(lines)} lines {name} = N")
    found = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\d+)\s*", lines[0])
    if found is None:
        raise IcarusError(f"unparsed count: {lines[0].strip()}")
    return int(found.group(1))


def failed_checks(output):
    """Lines of the checks that a bench reported as failed."""
    return [line.strip() for line in output.splitlines() if line.startswith("FAIL")]


def read_failures(output):
    """The bench's failure count, which must agree with its FAIL lines."""
    count = read_count(output, "failures")
    listed = len(failed_checks(output))
    if listed != count:
        raise IcarusError(f"failures = {count} but {listed} FAIL lines")
    return count
