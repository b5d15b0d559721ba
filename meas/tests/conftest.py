"""Known misses of the measurement's tests, from misses.txt beside this file."""

from pathlib import Path

import pytest

MISSES = Path(__file__).with_name("misses.txt")


def read_misses():
    if not MISSES.is_file():
        raise pytest.UsageError(f"{MISSES} is missing; it lists the known misses, and may list none")
    misses = {}
    for number, line in enumerate(MISSES.read_text().split("\n"), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        name, _, reason = line.partition(" ")
        if not reason.strip():
            raise pytest.UsageError(f"{MISSES}, line {number}: the miss {name} has no reason")
        misses[name] = reason.strip()
    return misses


# Listed tests are strict expected failures: one that starts to pass fails the run until its
# line is taken out.
def pytest_collection_modifyitems(config, items):
    misses = read_misses()
    names = {item.name for item in items}
    unknown = sorted(set(misses) - names)
    narrowed = config.getoption("keyword") or any("::" in argument for argument in config.args)
    if unknown and not narrowed:
        raise pytest.UsageError(f"{MISSES} lists {', '.join(unknown)}, which no test is called")
    for item in items:
        if item.name in misses:
            item.add_marker(pytest.mark.xfail(reason=misses[item.name], strict=True))
