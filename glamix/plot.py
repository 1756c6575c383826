from pathlib import Path

import numpy

from glamix.tables import TableError, Tables

PROCESS = "tt"
TEMP = 27
VDS = 0.6
VSB = 0.0
CHARTS = {
    "gm_id_vs_id_w": ("ID/W (A/m)", "gm/ID (1/V)"),
    "ft_vs_gm_id": ("gm/ID (1/V)", "ft (GHz)"),
    "gain_vs_gm_id": ("gm/ID (1/V)", "gm/gds"),
}


class PlotError(RuntimeError):
    pass


def _pyplot():
    try:
        import matplotlib
    except ImportError as missing:
        raise PlotError("matplotlib is not installed; install the plot extra (pip install '.[plot]')") from missing
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def branch(curve):
    """Points above the gm/ID peak, where gm/ID falls with VGS."""
    gm_id = curve["gm_id"]
    peak = int(numpy.nanargmax(gm_id))
    return {name: values[peak:] for name, values in curve.items()}


def series(table, device, length):
    points = branch(table.curve(device, PROCESS, TEMP, length, VDS, VSB))
    return {
        "gm_id_vs_id_w": (points["id_w"], points["gm_id"]),
        "ft_vs_gm_id": (points["gm_id"], points["ft"] / 1e9),
        "gain_vs_gm_id": (points["gm_id"], points["gm_id"] / points["gds_id"]),
    }


def write_all(tables_folder, out):
    pyplot = _pyplot()
    table = Tables(tables_folder)
    devices = [device for device in ("sg13_lv_nmos", "sg13_lv_pmos") if device in table.manifest["devices"]]
    if not devices:
        raise TableError(f"the tables at {tables_folder} hold neither sg13_lv_nmos nor sg13_lv_pmos")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for chart, (xlabel, ylabel) in CHARTS.items():
        figure, panels = pyplot.subplots(1, len(devices), figsize=(5.5 * len(devices), 4.2), squeeze=False)
        for panel, device in zip(panels[0], devices):
            colours = pyplot.cm.viridis(numpy.linspace(0, 0.95, len(table.lengths)))
            for length, colour in zip(table.lengths, colours):
                x, y = series(table, device, length)[chart]
                panel.plot(x, y, color=colour, linewidth=1.2, label=f"{length:g} um")
            if chart == "gm_id_vs_id_w":
                panel.set_xscale("log")
            else:
                panel.set_yscale("log")
            panel.set_xlabel(xlabel)
            panel.set_ylabel(ylabel)
            panel.set_title(f"{device}, {PROCESS}, {TEMP} C, |VDS| = {VDS:g} V, VSB = {VSB:g} V", fontsize=9)
            panel.grid(True, which="both", linewidth=0.3)
        panels[0][-1].legend(title="L", fontsize=7, title_fontsize=8, loc="best", ncol=2)
        figure.tight_layout()
        path = out / f"{chart}.png"
        figure.savefig(path, dpi=110, metadata={"Software": None})
        pyplot.close(figure)
        written.append(path)
    return written
