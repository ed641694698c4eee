# ==============================================================================
#  __init__.py    lirtas sizing tool package
# ==============================================================================

from pathlib import Path

ROOT       = Path(__file__).resolve().parent.parent
HDL_PYTHON = ROOT / ".venv-hdl" / "bin" / "python"


class InputError(Exception):
    """Bad input: the message names the file and the field."""
