"""The kit's OpenROAD flow on the modulator: slack at the slow and fast libraries, and what routing left."""

import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("slow", "fast")
DELAYS = {"max": "setup", "min": "hold"}
# the flow takes about 4 minutes on two threads; signoff allows 10
TIMEOUT = 540
UNCONSTRAINED = 1e6
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class ReportError(ValueError):
    pass


def single(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise ReportError(f"{what} appears {len(found)} times, not once")
    return found[0]


def corner_slacks(text):
    """Worst slack of each corner and path type from the corners report, in ns."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 3 or parts[0] not in CORNERS or parts[1] not in DELAYS:
            raise ReportError(f"unread line in the corners report: {line!r}")
        try:
            value = float(parts[2])
        except ValueError:
            raise ReportError(f"unread slack in the corners report: {line!r}") from None
        # openroad gives a slack of 1e30 where no path is constrained
        if abs(value) >= UNCONSTRAINED:
            raise ReportError(f"no constrained path at {parts[0]} {parts[1]}: {line!r}")
        key = (parts[0], parts[1])
        if key in slacks:
            raise ReportError(f"the corners report gives {parts[0]} {parts[1]} twice")
        slacks[key] = value
    missing = [f"{corner} {delay}" for corner in CORNERS for delay in DELAYS if (corner, delay) not in slacks]
    if missing:
        raise ReportError(f"the corners report lacks {', '.join(missing)}")
    return slacks


def worst(slacks, delay):
    return min(slacks[corner, delay] for corner in CORNERS)


def finish_counts(text):
    """Worst setup slack and the electrical violation counts of the final report."""
    counts = {}
    for name in ("slew", "fanout", "cap"):
        counts[name] = int(single(rf"^max {name} violation count (\d+)\s*$", text, f"the max {name} count"))
    setup = float(single(rf"^worst slack max {NUMBER}\s*$", text, "the final worst setup slack"))
    return setup, counts


def route_counts(log, drc):
    """Detailed-routing violations after the last iteration, and antenna violations, from the route log."""
    found = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not found:
        raise ReportError("the route log gives no violation count")
    violations = int(found[-1])
    listed = len(re.findall(r"^violation type:", drc, re.M))
    if listed != violations:
        raise ReportError(f"the route log ends with {violations} violations, the drc report lists {listed}")
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", log)
    if not nets or not pins:
        raise ReportError("the route log gives no antenna check")
    return violations, int(nets[-1]) + int(pins[-1])


def klayout_counts(text, count):
    """Violations of the kit's klayout deck: rules of shape, and rules of density over a chip area."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"the klayout report is not read: {error}") from None
    rules = {category.findtext("name"): category.findtext("description") or ""
             for category in database.iter("category")}
    items = database.find("items")
    if not rules or items is None:
        raise ReportError("the klayout report has no rules or no item list")
    shape, density = 0, 0
    for item in items.findall("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in rules:
            raise ReportError(f"the klayout report lists a violation of an unknown rule {name!r}")
        if re.search(r"density|coverage", rules[name], re.I):
            density += 1
        else:
            shape += 1
    try:
        listed = int(count.strip())
    except ValueError:
        raise ReportError(f"unread klayout count {count.strip()!r}") from None
    if listed != shape + density:
        raise ReportError(f"the klayout count is {listed}, its report lists {shape + density}")
    return shape, density


def route_violations(drc, antenna, shape, density, electrical):
    """Everything the flow left: routing, antenna, the klayout deck's shape and density rules, electrical limits."""
    counts = [drc, antenna, shape, density, *electrical.values()]
    if any(not isinstance(count, int) or count < 0 for count in counts):
        raise ReportError(f"a violation count is not a whole number: {counts}")
    return sum(counts)


def design_area(text):
    return float(single(rf"^Design area {NUMBER} um\^2", text, "the design area"))


def check_setup(slacks, setup):
    """The final report's worst setup slack, rounded to 10 ps, must be the corners' worst."""
    if abs(worst(slacks, "max") - setup) > 0.006:
        raise ReportError(f"the final report's setup slack {setup} ns is not the corners' {worst(slacks, 'max')} ns")


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def run_flow(work):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        try:
            done = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], stdout=log, stderr=subprocess.STDOUT,
                                  timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            sys.exit(f"the flow took over {TIMEOUT} s, see {work / 'flow.log'}")
    if done.returncode:
        tail = (work / "flow.log").read_text(errors="replace").splitlines()[-20:]
        sys.exit(f"the flow failed ({done.returncode}), see {work / 'flow.log'}:\n" + "\n".join(tail))
    return time.monotonic() - start


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "mash_flow")).resolve()
    work = folder / "flow"
    seconds = run_flow(work)

    reports = work / "reports" / "ihp-sg13g2" / "mash111" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "mash111" / "base"
    try:
        slacks = corner_slacks(read(reports / "6_corners.rpt"))
        setup, electrical = finish_counts(read(reports / "6_finish.rpt"))
        check_setup(slacks, setup)
        drc, antenna = route_counts(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
        area = design_area(read(logs / "6_report.log"))
        shape, density = klayout_counts(read(reports / "6_drc.lyrdb"), read(reports / "6_drc_count.rpt"))
    except ReportError as error:
        sys.exit(f"mash_flow: {error}")

    for corner in CORNERS:
        for delay, name in DELAYS.items():
            print(f"{name}_slack_{corner}_ns = {slacks[corner, delay]:.4f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"klayout_rule_violations = {shape}")
    print(f"klayout_density_violations = {density}")
    for name, count in electrical.items():
        print(f"max_{name}_violations = {count}")
    print(f"cell_area_um2 = {area:.0f}")
    print(f"flow_minutes = {seconds / 60:.1f}")
    print(f"setup_slack_ns = {worst(slacks, 'max'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'min'):.4f}")
    print(f"route_violations = {route_violations(drc, antenna, shape, density, electrical)}")


if __name__ == "__main__":
    main()
