import numpy as np

VHI = 9.0
VMID = 4.5
VDD = 1.8
STEP = 0.1e-9
QUARTER = 50e-9
LEVEL = {"up": VHI, "mid": VMID, "down": 0.0}


def record(sequence, ramps, start=100e-9, tail=100e-9, legs=None):
    """Commands and an output that moves linearly over each given ramp time after every command."""
    stop = start + QUARTER * len(sequence) + tail
    time = np.arange(0.0, stop + STEP / 2, STEP)
    data = {name: np.zeros_like(time) for name in
            ("up", "mid", "down", "ivhi", "ivmid", "ivdd", "ipu", "imid", "ipd", "iload")}
    data.update(time=time, vhi=np.full_like(time, VHI), vmid=np.full_like(time, VMID),
                vdd=np.full_like(time, VDD), bst=np.full_like(time, 9.0), s=np.full_like(time, 4.4))

    commands = ["mid"] + list(sequence) + ["mid"]
    edges = [0.0] + [start + QUARTER * index for index in range(len(sequence) + 1)] + [stop + STEP]
    out = np.full_like(time, VMID)
    for index, level in enumerate(commands):
        inside = (time >= edges[index]) & (time < edges[index + 1])
        data[level][inside] = VDD
        if index == 0:
            continue
        before = LEVEL[commands[index - 1]]
        ramp = ramps[(index - 1) % len(ramps)]
        fraction = np.clip((time[inside] - edges[index]) / ramp, 0.0, 1.0)
        out[inside] = before + (LEVEL[level] - before) * fraction
    data["out"] = out
    return data


def write(path, data, names, rows=None):
    columns = ["time", *names]
    table = np.column_stack([data[name] for name in columns])
    if rows is not None:
        table = table[:rows]
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in table:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
