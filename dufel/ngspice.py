"""One ngspice process held open in pipe mode, driven one command at a time."""

import re
import subprocess

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Lines that make the result of a command worthless. A transient fallback of
# the operating point is among them, since it can leave the loops unsettled.
TROUBLE = re.compile(
    r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|no such (command|vector)"
    r"|could not be simulated|transient op|singular matrix|gmin stepping failed|source stepping failed"
    r"|unknown parameter|undefined parameter|can't find|not found",
    re.I,
)


class SpiceError(RuntimeError):
    """ngspice failed, or printed something that could not be read."""


def value(text, name):
    """The number that 'print NAME' wrote in text, or SpiceError."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise SpiceError(f"expected one value of {name}, found {len(found)} in: {text.strip()[-300:]!r}")
    if not re.fullmatch(NUMBER, found[0]):
        raise SpiceError(f"{name} = {found[0]!r} is not a number")
    return float(found[0])


def trouble(text):
    return [line.strip() for line in text.splitlines() if TROUBLE.search(line)]


class Session:
    """ngspice -p on one deck. Each command's output is read up to an echoed marker."""

    def __init__(self, deck, cwd=None, log=None, env=None):
        self.log = open(log, "w") if log else None
        self.count = 0
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "-eL", "ngspice", "-p", str(deck)],
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, bufsize=1, cwd=cwd, env=env,
        )
        start = self.command("echo ready", check=False)
        if found := trouble(start):
            self.close()
            raise SpiceError(f"ngspice could not load {deck}: {found[0]}")

    def command(self, line, check=True):
        """Run one command line; return what it printed. Raises SpiceError on trouble."""
        self.count += 1
        marker = f"@@done{self.count}"
        try:
            self.process.stdin.write(f"{line}\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SpiceError(f"ngspice has exited before '{line}'") from None
        lines = []
        for text in self.process.stdout:
            if text.strip() == marker:
                break
            lines.append(text)
        else:
            raise SpiceError(f"ngspice exited during '{line}': {''.join(lines)[-300:]!r}")
        output = "".join(lines)
        if self.log:
            self.log.write(f"> {line}\n{output}")
            self.log.flush()
        if check and (found := trouble(output)):
            raise SpiceError(f"'{line}' failed: {found[0]}")
        return output

    def print_value(self, expression):
        """Evaluate an expression of the last analysis and return it as a float."""
        self.command(f"let probe = {expression}")
        return value(self.command("print probe"), "probe")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        if self.log:
            self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
