"""Bench scripts loaded as modules, since benches/ is a folder of scripts and not a package."""

import importlib.util
import pathlib

FOLDER = pathlib.Path(__file__).resolve().parent.parent / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", FOLDER / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
