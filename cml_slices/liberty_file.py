"""Liberty writer."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from .logic import rails, true

# Units: the tables hold ps, fF, fJ and uW
TIME = 1e-12
CAPACITANCE = 1e-15
ENERGY = 1e-15
POWER = 1e-6

# Thresholds, in percent of each pin's own swing
THRESHOLDS = {"input_threshold_pct": 50, "output_threshold_pct": 50, "slew_lower_threshold_pct": 20, "slew_upper_threshold_pct": 80}

# Templates
DELAY = "delay_template"
ENERGY_TABLE = "energy_template"
ENERGY_SLEW = "energy_slew_template"
CONSTRAINT = "constraint_template"

# The process scale of operating_conditions; the corners differ by their models, not by it
PROCESS = 1.0


class LibertyError(Exception):
    """A Liberty file or cell that cannot be written or read."""


@dataclass
class Arc:
    """One timing group of an output or input rail."""

    pin: str
    related: str
    timing_type: str = ""
    timing_sense: str = ""
    tables: dict = field(default_factory=dict)
    power: dict = field(default_factory=dict)


@dataclass
class Cell:
    """What the characteriser found for one cell at one corner."""

    name: str
    logic: object
    slews: tuple
    loads: tuple
    constraint_slews: tuple
    arcs: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)
    input_power: dict = field(default_factory=dict)
    leakage: list = field(default_factory=list)


def lef_area(path):
    """Return a macro's area in um2 from the SIZE line of its LEF."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise LibertyError(f"no LEF {path}") from None
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    if not match:
        raise LibertyError(f"{path} has no SIZE line")
    return float(match[1]) * float(match[2])


# Attributes
def _text(value):
    return EscapedString(value)


def _array(group, key, values, scale):
    group.set_array(key, np.asarray(values, dtype=float) / scale)


def _table(kind, template, index_1, index_2, values, scale, index_scale=(TIME, CAPACITANCE)):
    """Return a table group with its own indices."""
    group = Group(kind, [template])
    _array(group, "index_1", index_1, index_scale[0])
    if index_2 is not None:
        _array(group, "index_2", index_2, index_scale[1])
    _array(group, "values", np.atleast_2d(values), scale)
    return group


def _when(start):
    """Return a Liberty condition for a state of the input pairs."""
    terms = []
    for pair, value in start.items():
        positive, negative = rails(pair)
        terms.append(f"{positive} & !{negative}" if value else f"!{positive} & {negative}")
    return " & ".join(terms)


# Cells
def cell_group(cell, area):
    """Return the Liberty group of one characterised cell."""
    logic = cell.logic
    group = Group("cell", [cell.name])
    group["area"] = round(area, 4)
    for name, kind in (("VCC", "primary_power"), ("VEE", "primary_ground")):
        pin = Group("pg_pin", [name])
        pin["voltage_name"] = name
        pin["pg_type"] = kind
        group.groups.append(pin)

    # A bias slice: its output and its supply power
    if logic.kind == "bias":
        group["cell_leakage_power"] = round(cell.leakage[0][2] / POWER, 6)
        pin = Group("pin", [logic.output])
        pin["direction"] = "output"
        group.groups.append(pin)
        return group

    # Storage
    if logic.kind == "latch":
        storage = Group("latch", ["IQ", "IQN"])
        storage["enable"] = _text(true(logic.clock))
        storage["data_in"] = _text(true(logic.data))
        group.groups.append(storage)
    elif logic.kind == "flip-flop":
        storage = Group("ff", ["IQ", "IQN"])
        storage["clocked_on"] = _text(true(logic.clock))
        storage["next_state"] = _text(true(logic.data))
        group.groups.append(storage)

    # Leakage of each input state, and their mean
    group["cell_leakage_power"] = round(float(np.mean([watts for _, _, watts in cell.leakage])) / POWER, 6)
    for start, held, watts in cell.leakage:
        leakage = Group("leakage_power", [])
        leakage["when"] = _text(_when(start))
        leakage["value"] = round(watts / POWER, 6)
        group.groups.append(leakage)

    # Inputs
    for pair in logic.inputs:
        for rail in rails(pair):
            pin = Group("pin", [rail])
            pin["direction"] = "input"
            pin["related_power_pin"] = "VCC"
            pin["related_ground_pin"] = "VEE"
            if rail not in cell.capacitance:
                raise LibertyError(f"{cell.name}: no capacitance of {rail}")
            pin["capacitance"] = round(cell.capacitance[rail] / CAPACITANCE, 4)
            if logic.kind != "buffer" and pair == logic.clock:
                pin["clock"] = "true"
            for arc in (arc for arc in cell.arcs if arc.pin == rail):
                pin.groups.append(timing_group(arc, cell))
            if rail in cell.input_power:
                power = Group("internal_power", [])
                for name, values in cell.input_power[rail].items():
                    power.groups.append(_table(name, ENERGY_SLEW, cell.slews, None, values, ENERGY))
                pin.groups.append(power)
            group.groups.append(pin)

    # VB: the bias input, with no logic
    bias = Group("pin", ["VB"])
    bias["direction"] = "input"
    group.groups.append(bias)

    # Outputs
    for rail in rails(logic.output):
        pin = Group("pin", [rail])
        pin["direction"] = "output"
        pin["related_power_pin"] = "VCC"
        pin["related_ground_pin"] = "VEE"
        pin["max_capacitance"] = round(cell.loads[-1] / CAPACITANCE, 4)
        if logic.kind == "buffer":
            positive, negative = rails(logic.data)
            function = f"({positive} & !{negative})" if rail == logic.output else f"({negative} & !{positive})"
        else:
            function = "IQ" if rail == logic.output else "IQN"
        pin["function"] = _text(function)
        for arc in (arc for arc in cell.arcs if arc.pin == rail):
            pin.groups.append(timing_group(arc, cell))
        for arc in (arc for arc in cell.arcs if arc.pin == rail and arc.power):
            power = Group("internal_power", [])
            power["related_pin"] = _text(arc.related)
            for name, values in arc.power.items():
                power.groups.append(_table(name, ENERGY_TABLE, cell.slews, cell.loads, values, ENERGY))
            pin.groups.append(power)
        group.groups.append(pin)
    return group


def timing_group(arc, cell):
    """Return one timing group: delays and slews, or a setup or hold."""
    group = Group("timing", [])
    group["related_pin"] = _text(arc.related)
    if arc.timing_type:
        group["timing_type"] = arc.timing_type
    if arc.timing_sense:
        group["timing_sense"] = arc.timing_sense
    for kind, values in arc.tables.items():
        if kind.endswith("constraint"):
            group.groups.append(_table(kind, CONSTRAINT, cell.constraint_slews, cell.constraint_slews, values, TIME, (TIME, TIME)))
        else:
            group.groups.append(_table(kind, DELAY, cell.slews, cell.loads, values, TIME))
    return group


# Library
def template(kind, name, variables, indices, scales):
    group = Group(kind, [name])
    for at, (variable, index, scale) in enumerate(zip(variables, indices, scales), 1):
        group[f"variable_{at}"] = variable
        _array(group, f"index_{at}", index, scale)
    return group


def library_group(cells, corner, areas):
    """Return the Liberty library of the characterised cells at one corner."""
    if not cells:
        raise LibertyError("no cell to write")
    name = f"cml_slices_{corner['name']}"
    vdd, temperature = float(corner["vdd"]), float(corner["temp"])
    group = Group("library", [name])
    group["delay_model"] = "table_lookup"
    group["time_unit"] = _text("1ps")
    group["voltage_unit"] = _text("1V")
    group["current_unit"] = _text("1mA")
    group["pulling_resistance_unit"] = _text("1kohm")
    group["leakage_power_unit"] = _text("1uW")
    group.attributes.append(Attribute("capacitive_load_unit", [1, "ff"]))
    group["nom_process"] = PROCESS
    group["nom_voltage"] = vdd
    group["nom_temperature"] = temperature
    for stem, percent in THRESHOLDS.items():
        for edge in ("rise", "fall"):
            group[f"{stem}_{edge}"] = percent
    group["slew_derate_from_library"] = 1
    group["default_operating_conditions"] = corner["name"]
    group.attributes.append(Attribute("voltage_map", ["VCC", vdd]))
    group.attributes.append(Attribute("voltage_map", ["VEE", 0]))
    conditions = Group("operating_conditions", [corner["name"]])
    conditions["process"] = PROCESS
    conditions["voltage"] = vdd
    conditions["temperature"] = temperature
    group.groups.append(conditions)

    # Templates; every table gives its own indices
    first = next((cell for cell in cells if cell.loads), None)
    if first is None:
        raise LibertyError("no cell with timing to take the templates from")
    group.groups.append(template("lu_table_template", DELAY, ("input_net_transition", "total_output_net_capacitance"),
                                 (first.slews, first.loads), (TIME, CAPACITANCE)))
    group.groups.append(template("power_lut_template", ENERGY_TABLE, ("input_transition_time", "total_output_net_capacitance"),
                                 (first.slews, first.loads), (TIME, CAPACITANCE)))
    group.groups.append(template("power_lut_template", ENERGY_SLEW, ("input_transition_time",), (first.slews,), (TIME,)))
    group.groups.append(template("lu_table_template", CONSTRAINT, ("related_pin_transition", "constrained_pin_transition"),
                                 (first.constraint_slews, first.constraint_slews), (TIME, TIME)))
    for cell in cells:
        if cell.name not in areas:
            raise LibertyError(f"no area for {cell.name}")
        group.groups.append(cell_group(cell, areas[cell.name]))
    return group


def write(cells, corner, areas, command="make characterise"):
    """Return the Liberty text of the characterised cells at one corner."""
    text = str(library_group(cells, corner, areas))
    lines = [f"/* Generated by {command} (python -m cml_slices.characterise) from the extracted cells; do not edit. */", text, ""]
    return "\n".join(lines)


def read(path):
    """Return the parsed library of a Liberty file."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise LibertyError(f"no Liberty file {path}") from None
    try:
        return parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{path}: {error}") from None
