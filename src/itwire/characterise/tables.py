from . import cell as cells

RISING = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def check_rising(result):
    """Raise CellError unless every delay and slew row of the cell rises strictly with load."""
    falls = []
    for output, pin in result.outputs.items():
        for timing in pin["timing"]:
            state = f"when {timing.when}" if timing.when else "default group"
            for name in RISING:
                table = timing.tables.get(name)
                if table is None:
                    continue
                edge = "rise" if "rise" in name else "fall"
                where = f"{timing.related_pin}->{output} {edge} {state} {name}"
                if len(table.values) != len(table.index_1) or any(len(r) != len(table.index_2) for r in table.values):
                    raise cells.CellError(f"{result.name}/{result.corner} {where}: the values do not fit the indices")
                for slew, row in zip(table.index_1, table.values):
                    for load, next_load, value, next_value in zip(table.index_2, table.index_2[1:], row, row[1:]):
                        if not next_value > value:
                            falls.append(f"{where} at input slew {slew:g} ps: {value:g} ps at {load:g} fF, "
                                         f"then {next_value:g} ps at {next_load:g} fF")
    if falls:
        raise cells.CellError(f"{result.name}/{result.corner}: delay or slew does not rise with load in "
                              + "; ".join(falls))
