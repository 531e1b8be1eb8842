import re
from pathlib import Path

from . import CharacterisationError

LIB_ENTRY = re.compile(r'"\$libdir/([^"/]+\.lib)"')


def named_libraries(configuration_folder):
    """Library file names that the corners of the limits files name."""
    names = set()
    for path in Path(configuration_folder).glob("*.limits.toml"):
        names.update(LIB_ENTRY.findall(path.read_text()))
    return names


def unnamed_libraries(library_folder, configuration_folder):
    """Released libraries that no signoff configuration names, so that none ships unjudged."""
    folder = Path(library_folder)
    if not Path(configuration_folder).is_dir():
        raise CharacterisationError(f"no configuration folder {configuration_folder}")
    named = named_libraries(configuration_folder)
    return sorted(path.name for path in folder.glob("*.lib") if path.name not in named)
