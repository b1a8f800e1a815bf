# Merge device cells and routing into one cell

import os
import sys

import pya


class MergeError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise MergeError(f"missing {path}")
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MergeError(f"cannot read {path}: {str(error).splitlines()[0]}")
    return layout


def merge(name, folder):
    devices_path = os.path.join(folder, "devices.gds")
    routing_path = os.path.join(folder, "routing.gds")
    devices = read(devices_path)
    routing = read(routing_path)

    # Check the routing hierarchy against the device cells
    tops = [cell.name for cell in routing.top_cells()]
    if tops != [name]:
        raise MergeError(f"{routing_path} must have exactly one top cell {name}, "
                         f"found {', '.join(tops) or 'none'}")
    if devices.has_cell(name):
        raise MergeError(f"{devices_path} already holds a cell named {name}")
    if abs(devices.dbu - routing.dbu) > 1e-12:
        raise MergeError(f"{routing_path} has database unit {routing.dbu} um, "
                         f"{devices_path} has {devices.dbu} um")
    top = routing.cell(name)
    used = set()
    for index in top.called_cells():
        cell = routing.cell(index)
        if devices.has_cell(cell.name):
            if devices.cell(cell.name).is_empty():
                raise MergeError(f"device cell {cell.name} is empty in {devices_path}")
            if not cell.is_empty():
                raise MergeError(f"{routing_path} draws into device cell {cell.name}")
            used.add(cell.name)
        elif cell.is_empty():
            raise MergeError(f"device cell {cell.name} placed in {routing_path} is missing from {devices_path}")

    # Read routing over the device cells, so empty copies add nothing
    merged = read(devices_path)
    options = pya.LoadLayoutOptions()
    options.cell_conflict_resolution = pya.LoadLayoutOptions.AddToCell
    merged.read(routing_path, options)
    merged_top = merged.cell(name)
    if merged_top is None or not merged_top.is_top():
        raise MergeError(f"{name} is not a top cell after the merge")

    unplaced = sorted(c.name for c in devices.top_cells() if c.name not in used)
    for cell_name in unplaced:
        print(f"merge: note: device cell {cell_name} is not placed in {name}")

    # Write only the hierarchy under the top cell
    output = os.path.join(folder, f"{name}.gds")
    partial = output + ".part"
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.select_cell(merged_top.cell_index())
    merged.write(partial, options)

    check = read(partial)
    tops = [cell.name for cell in check.top_cells()]
    if tops != [name]:
        os.remove(partial)
        raise MergeError(f"merged layout has top cells {', '.join(tops)}, expected only {name}")
    os.replace(partial, output)
    print(f"merge: wrote {output} ({len(used)} device cells)")


def main():
    name = globals().get("cell")
    build = globals().get("build") or "build"
    if not name:
        sys.stderr.write("merge: error: no cell given (klayout -zz -rd cell=CELL -rd build=build -r klayout/merge.py)\n")
        return 1
    folder = os.path.join(build, name)
    output = os.path.join(folder, f"{name}.gds")
    if os.path.exists(output):
        os.remove(output)
    try:
        merge(name, folder)
    except MergeError as error:
        sys.stderr.write(f"merge: error: {error}\n")
        return 1
    return 0


sys.exit(main())
