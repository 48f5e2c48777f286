import numpy as np


def write_raw(path, names, columns, plotname="Transient Analysis", complex_data=False):
    points = len(columns[0])
    kinds = ["time" if i == 0 else "voltage" for i in range(len(names))]
    header = [
        "Title: test", "Date: none", f"Plotname: {plotname}",
        f"Flags: {'complex' if complex_data else 'real'}",
        f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:",
    ]
    header += [f"\t{i}\t{name}\t{kind}" for i, (name, kind) in enumerate(zip(names, kinds))]
    header.append("Binary:")
    table = np.column_stack(columns)
    if complex_data:
        table = np.column_stack([part for column in table.T for part in (column.real, column.imag)])
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode())
        handle.write(np.ascontiguousarray(table, dtype="<f8").tobytes())


def printed_figures(out):
    """The `name = value` lines a post script printed, as floats."""
    return {name: float(value) for name, value in
            (line.split(" = ") for line in out.splitlines() if " = " in line)}
