"""The machine's EDA tools: each step names what it needs, and a missing tool
is one line naming it and what to do (exit 2), never a traceback halfway."""
import os
import shutil


class ToolError(RuntimeError):
    pass


def kl_python():
    """The Python with the klayout module that runs the kit's DRC/LVS decks."""
    return os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


HINT = {"ngspice": "ngspice 45 with the kit's OSDI models",
        "xschem": "xschem, netlisted in batch with the kit's xschemrc",
        "magic": "Magic 8.3 with the kit's magicrc",
        "klayout": "KLayout 0.30 (layout pictures)",
        "kl_python": "the Python with the klayout module for the kit's run_drc.py/run_lvs.py; set PYTHON_EXE"}

# what each step of `python -m pavo` runs
STEP_TOOLS = {"sizing": ("xschem", "ngspice"), "sim": ("xschem", "ngspice"), "bench": ("xschem", "ngspice"),
              "layout": ("magic", "klayout", "kl_python"), "drc": ("magic", "klayout", "kl_python"),
              "lvs": ("xschem", "magic", "klayout", "kl_python"),
              "pex": ("xschem", "magic", "klayout", "kl_python", "ngspice"),
              "postsim": ("xschem", "magic", "klayout", "kl_python", "ngspice"),
              "datasheet": ("xschem", "ngspice", "klayout"),
              "study": ("xschem", "ngspice", "magic", "klayout", "kl_python")}


def missing(name):
    """None when the tool runs here, else the path or name that is missing."""
    if name == "kl_python":
        exe = kl_python()
        ok = (os.path.isfile(exe) and os.access(exe, os.X_OK)) or shutil.which(exe)
        return None if ok else exe
    return None if shutil.which(name) else name


def require(step):
    for name in STEP_TOOLS.get(step, ()):
        what = missing(name)
        if what:
            raise ToolError(f"missing tool '{what}' for step '{step}': not found "
                            f"{'on PATH' if name != 'kl_python' else '(PYTHON_EXE)'}; install {HINT[name]}")
