from pathlib import Path

CASES = Path(__file__).parent / "cases" / "model"


def canned_ngspice(case, log, removed=(), changed=None):
    """ngspice.run replaced by a copy of the case's files and its log; removed files are left out
    and changed maps a file's name to a function of its text."""
    def run(text, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(text)
        for path in (CASES / case).iterdir():
            if path.name == log or path.name in removed:
                continue
            content = path.read_text()
            if changed and path.name in changed:
                content = changed[path.name](content)
            (folder / path.name).write_text(content)
        output = (CASES / case / log).read_text()
        if changed and log in changed:
            output = changed[log](output)
        return 0, output
    return run


def canned_corner(tmp_path):
    return {"folder": tmp_path, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice",
            "vdd": 1.8, "temperature": 27.0, "corner": "tt"}


def replace_line(number, change):
    """A change of a text's line, by its number, for canned_ngspice's changed."""
    def changed(text):
        lines = text.splitlines()
        lines[number] = change(lines[number])
        return "\n".join(lines) + "\n"
    return changed


def model_alone_deck(osdi, parameters, load_ohms, analysis, title="model alone"):
    """A deck of the compiled model alone with the given parameters, en rising at 1 us and vout on a
    resistor; analysis holds the control lines from the transient to the figures."""
    card = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    lines = [
        title,
        f".model ldo_probe ldo {card}",
        "vsupply vin 0 1.8",
        "vreference vref 0 0.9",
        "ven en 0 pwl(0 0 1u 0 1.001u 1.8)",
        "vmode mode 0 1.8",
        f"rload vout 0 {load_ohms}",
        "nregulator vin 0 vref en mode vout ldo_probe",
        ".control",
        f"pre_osdi {osdi}",
        *analysis,
        "echo end_of_figures = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
