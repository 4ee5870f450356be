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


def run(top, sources, folder, name, arguments=()):
    """Compile `sources` with iverilog -g2012 around `top`, run it with vvp, return its output.

    `arguments` go to vvp after the image (plusargs such as +params=FILE).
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

    done = subprocess.run([simulator, "-n", image] + list(arguments), cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    if done.returncode != 0:
        raise IcarusError(f"vvp exited {done.returncode} on {top}")
    return output


def _one_line(output, name, number, symbol, kind):
    """The text of the number on the one line `NAME = <number>`; IcarusError otherwise."""
    lines = [line for line in output.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if not lines:
        raise IcarusError(f"no line {name} = {symbol}")
    if len(lines) > 1:
        raise IcarusError(f"{len(lines)} lines {name} = {symbol}")
    found = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*({number})\s*", lines[0])
    if found is None:
        raise IcarusError(f"unparsed {kind}: {lines[0].strip()}")
    return found.group(1)


def read_value(output, name):
    """The one figure `NAME = X` in a bench's output, as a float.

    A figure that is missing, printed twice or not a number raises
    IcarusError.
    """
    return float(_one_line(output, name, r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?", "X", "figure"))


def read_count(output, name):
    """The one count `NAME = N` in a bench's output.

    A count that is missing, printed twice, negative or not a whole number
    raises IcarusError.
    """
    return int(_one_line(output, name, r"\d+", "N", "count"))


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


def missed_cases(output):
    """Lines of the cases that a bench listed as known misses, `miss: CASE: WHAT`.

    A miss line without a case and a description, or one that reads as a
    figure (holds '='), raises IcarusError.
    """
    lines = [line.strip() for line in output.splitlines() if line.startswith("miss:")]
    for line in lines:
        if re.fullmatch(r"miss: [A-Za-z0-9_]+: \S.*", line) is None:
            raise IcarusError(f"unparsed miss: {line}")
        if "=" in line:
            raise IcarusError(f"miss line reads as a figure: {line}")
    return lines


def read_misses(output):
    """The bench's count of listed misses, which must agree with its miss lines."""
    count = read_count(output, "misses")
    listed = len(missed_cases(output))
    if listed != count:
        raise IcarusError(f"misses = {count} but {listed} miss lines")
    return count
