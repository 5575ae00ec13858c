"""Running a gamlow_measure command line in tests, in this process or as subprocesses."""

import contextlib
import importlib.util
import io
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


class Result:
    def __init__(self, returncode, stdout, stderr):
        self.returncode, self.stdout, self.stderr = returncode, stdout, stderr


def in_process(main, *args):
    """main(argv) in this process (fast), with its exit status and output."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        try:
            code = main([str(a) for a in args])
        except SystemExit as exc:
            code = exc.code
    return Result(code, out.getvalue(), err.getvalue())


def subprocesses(module, cases):
    """Each case as `python -m MODULE ARGS` from the project root, all at once."""
    procs = {name: subprocess.Popen([sys.executable, "-m", module, *map(str, args)], cwd=ROOT,
                                    stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
             for name, args in cases.items()}
    results = {}
    for name, proc in procs.items():
        out, err = proc.communicate(timeout=60)
        results[name] = Result(proc.returncode, out, err)
    return results


def figures(proc):
    assert proc.returncode == 0, proc.stderr
    assert proc.stderr == ""
    out = {}
    for line in proc.stdout.splitlines():
        match = LINE.match(line)
        assert match, f"bad figure line {line!r}"
        out[match.group(1)] = float(match.group(2))
    return out


def assert_fails(proc, *words):
    assert proc.returncode == 1
    assert proc.stdout == ""
    lines = proc.stderr.strip().splitlines()
    assert len(lines) == 1, proc.stderr
    for word in words:
        assert word in lines[0], lines[0]


def stale_cases(group):
    """Generated cases of one group in make_cases.py that differ from the files on disk."""
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    make_cases = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(make_cases)
    return [name for name, text in getattr(make_cases, group)().items()
            if not (CASES / name).is_file() or (CASES / name).read_text() != text]
