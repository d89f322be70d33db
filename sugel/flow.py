"""Readers of the logic flow's reports."""

import json
import math
import re


class FlowError(ValueError):
    pass


def one_match(pattern, text, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} matching lines, expected one")
    return found[0]


def to_float(field, what):
    try:
        value = float(field)
    except ValueError:
        raise FlowError(f"{what}: not a number ({field!r})") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {field!r} is not a finite number")
    return value


def worst_slack(text, check):
    """Worst slack in ns from report_worst_slack -max (setup) or -min (hold)."""
    kind = {"setup": "max", "hold": "min"}[check]
    field = one_match(rf"^worst slack {kind}\s+(\S+)\s*$", text, f"{check} slack")
    return to_float(field, f"{check} slack")


def power_row_watts(text, group):
    """Total in watts of one row of report_power's table, checked against its parts."""
    if not re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total", text, re.MULTILINE):
        raise FlowError("power: no report_power table")
    fields = one_match(rf"^{group}\s+(.*)$", text, f"power {group}").split()
    if len(fields) < 4:
        raise FlowError(f"power: {group} row has {len(fields)} fields")
    watts = to_float(fields[3], "power")
    internal, switching, leakage = (to_float(f, "power") for f in fields[:3])
    if watts < 0 or abs(internal + switching + leakage - watts) > 0.01 * watts + 1e-12:
        raise FlowError(f"power: {group} {watts} does not add up from its parts")
    return watts


def total_power_mw(text):
    """Total power in mW from the Total row of report_power."""
    watts = power_row_watts(text, "Total")
    if watts <= 0:
        raise FlowError(f"power: total {watts} is not positive")
    return watts * 1e3


def power_groups_mw(text):
    """Sequential, combinational and clock power in mW, which must make up the total."""
    groups = {name.lower(): power_row_watts(text, name) * 1e3
              for name in ("Sequential", "Combinational", "Clock")}
    total = total_power_mw(text)
    if abs(sum(groups.values()) - total) > 0.01 * total:
        raise FlowError(f"power: groups add up to {sum(groups.values()):.4f} mW, total {total:.4f}")
    return groups


def activity_annotation(text):
    """Pins annotated from the VCD and pins left without activity, from report_activity_annotation."""
    annotated = one_match(r"^vcd\s+(\d+)\s*$", text, "annotated pins")
    missing = one_match(r"^unannotated\s+(\d+)\s*$", text, "unannotated pins")
    return int(annotated), int(missing)


def printed_counts(text, names):
    """Integers printed as 'name = value' by a testbench, each exactly once."""
    return {name: int(one_match(rf"^{name} = (-?\d+)\s*$", text, name)) for name in names}


def sdf_problems(text):
    """Icarus's SDF messages other than its notice that timing checks are not supported."""
    problems = []
    for line in text.splitlines():
        if line.startswith("SDF"):
            if not re.match(r"^SDF WARNING: \S+:\d+: TIMINGCHECK not supported\.$", line):
                problems.append(line)
    return problems


def fill_typical(sdf):
    """The header's voltage and temperature with the typical value that Icarus needs.

    Only equal ends are filled, since an STA run at one corner writes no spread there."""
    def fill(match):
        low, high = match.group(2), match.group(3)
        if low != high:
            raise FlowError(f"SDF {match.group(1)} spans {low} to {high}")
        return f"({match.group(1)} {low}:{low}:{high})"
    filled, count = re.subn(r"\((VOLTAGE|TEMPERATURE) ([^:()\s]+)::([^:()\s]+)\)", fill, sdf)
    if count != 2:
        raise FlowError(f"SDF header: {count} of VOLTAGE and TEMPERATURE found")
    return filled


def labelled(text, label):
    """The number after a label line of the flow's own STA script, such as 'core area 1.0'."""
    field = one_match(rf"^{label}\s+(\S+)\s*$", text, label)
    return to_float(field, label)


def unannotated_drivers(text):
    """Drivers that the SPEF left without parasitics, from report_parasitic_annotation."""
    field = one_match(r"^Found (\S+) unannotated drivers\.\s*$", text, "parasitic annotation")
    if not field.isdigit():
        raise FlowError(f"parasitic annotation: {field!r} is not a count")
    return int(field)


def metric_count(metrics_text, key):
    """A count from a stage's metrics file (JSON)."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as err:
        raise FlowError(f"metrics unreadable: {err}") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"metrics: no {key}")
    value = metrics[key]
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"metrics: {key} is {value!r}, not a count")
    return value


def route_violations(metrics_text):
    """Violations left by the detailed router."""
    return metric_count(metrics_text, "detailedroute__route__drc_errors")


def antenna_nets(metrics_text):
    """Nets that break the antenna rule after detailed routing."""
    return metric_count(metrics_text, "detailedroute__antenna__violating__nets")


def worst_over_corners(slacks):
    """The least slack of a dict corner -> ns, with the corner it came from."""
    if not slacks:
        raise FlowError("no corner to pick a worst from")
    corner = min(slacks, key=lambda name: slacks[name])
    return slacks[corner], corner
