"""Running a tool's main on a table, for the tools' tests."""

import io
import os
import re
import subprocess
import tempfile
from contextlib import redirect_stderr, redirect_stdout


def run_main(main, text, options):
    """main([path, *options]) on a file holding text (no file when text is None): (exit code, {name: value
    printed as 'name = value'}, standard error)."""
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "table.dat")
        if text is not None:
            with open(path, "w") as stream:
                stream.write(text)
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            code = main([path, *options])
    values = dict(line.split(" = ") for line in out.getvalue().split("\n") if " = " in line)
    return code, values, err.getvalue()


FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run_deck(deck):
    """ngspice -b on a deck's text in a folder of its own: {name: value} of every 'name = number' line it prints;
    a non-zero exit or an 'error' line raises RuntimeError."""
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "known.sp")
        with open(path, "w") as stream:
            stream.write(deck)
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise RuntimeError(text[-400:])
    figures = {}
    for line in text.split("\n"):
        m = FIGURE.match(line.strip())
        if m:
            figures[m.group(1)] = float(m.group(2))
    return figures

