import numpy as np


def write_table(path, columns):
    """Write {name: array} the way ngspice's wrdata does with wr_singlescale
    and wr_vecnames: a complex array fills two columns under one name."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<16}" for name in names) + "\n")
        for row in zip(*data):
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + "\n")
    return path


def printed_figures(capsys):
    """{name: value} from the lines a reader printed as name = number."""
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def double_injection(loop_gain, ratio):
    """The one-sided gains tv and ti that a double injection reads on a loop
    gain T at a break whose driving to load impedance ratio is given."""
    voltage_gain = loop_gain * (1 + ratio) + ratio
    current_gain = loop_gain * (1 + 1 / ratio) + 1 / ratio
    return voltage_gain, current_gain
