import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("TWIN_MARGIN_BUILD") or ROOT / "build")


class CharacterisationError(Exception):
    pass
