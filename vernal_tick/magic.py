# ==============================================================================
# magic.py  batch runs of Magic with the sky130A setup
# ==============================================================================

import os
import pathlib
import shutil
import subprocess


class MagicError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set")
    return pathlib.Path(root)


def rcfile():
    path = pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise MagicError(f"no Magic setup for sky130A at {path}")
    return path


def run(script, folder, timeout=600):
    """Run a Tcl script in Magic without graphics, in its own folder."""
    if shutil.which("magic") is None:
        raise MagicError("magic is not on PATH")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.tcl"
    path.write_text(script + "\nquit -noprompt\n")
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile()), path.name],
                              cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise MagicError(f"Magic timed out after {timeout} s in {folder}") from error
    output = done.stdout + done.stderr
    (folder / "run.out").write_text(output)

    # Magic keeps going after a Tcl error, so the script prints a marker at its end
    if done.returncode != 0 or "VT_SCRIPT_DONE" not in output:
        raise MagicError(f"Magic failed in {folder} (exit {done.returncode}):\n{output[-3000:]}")
    return output
