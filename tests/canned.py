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
