import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load(relative, name):
    """A bench or script of the project, loaded as a module by its path."""
    spec = importlib.util.spec_from_file_location(name, ROOT / relative)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
