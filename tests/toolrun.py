"""Running a tool's main on a table, for the tools' tests."""

import io
import os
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
