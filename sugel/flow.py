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


def total_power_mw(text):
    """Total power in mW from the Total row of report_power."""
    if not re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total", text, re.MULTILINE):
        raise FlowError("power: no report_power table")
    fields = one_match(r"^Total\s+(.*)$", text, "power").split()
    if len(fields) < 4:
        raise FlowError(f"power: Total row has {len(fields)} fields")
    watts = to_float(fields[3], "power")
    internal, switching, leakage = (to_float(f, "power") for f in fields[:3])
    if watts <= 0 or abs(internal + switching + leakage - watts) > 0.01 * watts:
        raise FlowError(f"power: total {watts} does not add up from its parts")
    return watts * 1e3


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
