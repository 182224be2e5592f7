#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from circuit import (bench_environment, check_walk, closed_loop_circuit, closed_loop_walk,  # noqa: E402
                     device_table, read_circuit, run_ngspice, transient_points)
from settle import MeasurementError  # noqa: E402

PARAMETERS = ["id", "vgs", "vth", "vds", "vdsat"]
NGSPICE_MINUTES = 10
STRIDE = 0.05
ZENER_SHARE = 0.5   # points where the zener carries at least this share of its peak count as its region

# Devices of the input stage by role: the name in its schematic, then polarity, gate and channel
# nets, by which the fingers of the extracted core are found, since extraction drops the names
CORE = "input_stage"
ROLES = {
    "n_pair": ("xinput.xmn1", "n", "inp", {"dnp", "tn"}),
    "p_pair": ("xinput.xmp1", "p", "inp", {"dpp", "tp"}),
    "n_tail": ("xinput.xmtn", "n", "nb", {"tn", "vss"}),
    "p_tail": ("xinput.xmtp", "p", "pb", {"tp", "vdd"}),
    "zener": ("xinput.xmc", "p", "zx", {"tn", "tp"}),
}


def common_modes(vdd):
    count = int(vdd / STRIDE + 1e-6)
    return [round(index * STRIDE, 9) for index in range(count + 1)]


def pick_devices(devices, instances):
    """Each role's devices: the schematic's one device, or every finger of it in the extracted core."""
    cores = [instance for instance in instances if instance.cell == CORE]
    found = {}
    for role, (name, polarity, gate, channel) in ROLES.items():
        chosen = [device for device in devices if device.name.lower() == name]
        if len(chosen) > 1:
            raise MeasurementError(f"{len(chosen)} devices named {name}, expected one")
        if not chosen and len(cores) == 1:
            core = cores[0]

            def net(local):
                return core.nets.get(local, f"{core.path}.{local}")
            ends = {net(local) for local in channel}
            chosen = [device for device in devices if device.path.startswith(core.path + ".")
                      and device.polarity == polarity and device.gate == net(gate)
                      and {device.drain, device.source} == ends]
        if not chosen:
            raise MeasurementError(f"no device named {name}, nor a {polarity}fet of {CORE} with its gate on "
                                   f"{gate} between {' and '.join(sorted(channel))}")
        found[role] = chosen
    return found


def role_values(roles, values):
    """One point's values by role, from the values of every chosen device in the order of roles.

    Currents add over a role's fingers. Voltages come from its first finger, since every finger of
    a role shares its four nets.
    """
    count = sum(len(members) for members in roles.values())
    if len(values) != count:
        raise MeasurementError(f"{len(values)} device values for {count} devices")
    point = {}
    start = 0
    for role, members in roles.items():
        fingers = values[start:start + len(members)]
        start += len(members)
        point[role] = dict(fingers[0], id=sum(finger["id"] for finger in fingers))
    return point


def overdrive(values):
    return abs(values["vgs"]) - abs(values["vth"])


def saturation_margin(values):
    return abs(values["vds"]) - abs(values["vdsat"])


def margin_rows(common_mode_values, table):
    """One row of zener current, pair overdrives and tail margins for each common mode.

    table[point] maps each role to the device's values at that point.
    """
    if len(common_mode_values) != len(table) or not table:
        raise MeasurementError(f"{len(table)} device rows for {len(common_mode_values)} common modes")
    rows = []
    for common_mode, point in zip(common_mode_values, table):
        rows.append({
            "cm_v": common_mode,
            "zener_ua": abs(point["zener"]["id"]) * 1e6,
            "n_pair_ua": abs(point["n_pair"]["id"]) * 1e6,
            "p_pair_ua": abs(point["p_pair"]["id"]) * 1e6,
            "n_overdrive_mv": overdrive(point["n_pair"]) * 1e3,
            "p_overdrive_mv": overdrive(point["p_pair"]) * 1e3,
            "n_tail_mv": saturation_margin(point["n_tail"]) * 1e3,
            "p_tail_mv": saturation_margin(point["p_tail"]) * 1e3,
        })
    return rows


def margin_figures(rows):
    """Figures over the zener's region, where it carries at least ZENER_SHARE of its peak."""
    peak = max(row["zener_ua"] for row in rows)
    if peak <= 0:
        raise MeasurementError("the zener carries no current at any common mode")
    region = [row for row in rows if row["zener_ua"] >= ZENER_SHARE * peak]
    return {
        "zener_max_ua": peak,
        "zener_from_v": min(row["cm_v"] for row in region),
        "zener_to_v": max(row["cm_v"] for row in region),
        "n_overdrive_min_mv": min(row["n_overdrive_mv"] for row in region),
        "p_overdrive_min_mv": min(row["p_overdrive_mv"] for row in region),
        "n_tail_min_mv": min(row["n_tail_mv"] for row in region),
        "p_tail_min_mv": min(row["p_tail_mv"] for row in region),
    }


def write_deck(environment, devices, targets):
    lines = ["wisgm zener current, pair overdrive and tail margin across input common mode",
             closed_loop_circuit(environment["header"], environment["netlist"], ROOT),
             ".control", "set num_threads=1"]
    lines += closed_loop_walk(environment["vdd"], targets, devices, PARAMETERS, stride=STRIDE)
    lines += [".endc", ".end"]
    deck = environment["folder"] / "zener_margin.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def main():
    try:
        environment = bench_environment()
        texts = [environment["netlist"].read_text(), (ROOT / "spice" / "wisgm.spice").read_text()]
        _, devices, instances = read_circuit(texts)
        roles = pick_devices(devices, instances)
        chosen = [device for members in roles.values() for device in members]
        targets = common_modes(environment["vdd"])
        environment["folder"].mkdir(parents=True, exist_ok=True)
        deck = write_deck(environment, chosen, targets)
        text = run_ngspice(environment["folder"], deck, NGSPICE_MINUTES, transient_op=True)
        check_walk(text, environment["vdd"], targets)
        values = device_table(text, chosen, PARAMETERS, len(targets))
        fallback = transient_points(text)
        table = [role_values(roles, point) for point in values]
        rows = margin_rows(targets, table)
        figures = margin_figures(rows)
    except (MeasurementError, OSError) as error:
        sys.exit(f"zener_margin: {error}")
    print("   cm_v  zener_ua  n_pair_ua  p_pair_ua  n_od_mv  p_od_mv  n_tail_mv  p_tail_mv")
    for index, row in enumerate(rows):
        mark = "  transient op" if index in fallback else ""
        print(f"{row['cm_v']:7.3f} {row['zener_ua']:9.2f} {row['n_pair_ua']:10.2f} {row['p_pair_ua']:10.2f} "
              f"{row['n_overdrive_mv']:8.1f} {row['p_overdrive_mv']:8.1f} {row['n_tail_mv']:10.1f} "
              f"{row['p_tail_mv']:10.1f}{mark}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"transient_points = {len(fallback)}")


if __name__ == "__main__":
    main()
