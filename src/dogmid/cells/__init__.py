import importlib
import pkgutil


def names():
    """Every cell that dogmid builds: one module a cell in this package."""
    return sorted(module.name for module in pkgutil.iter_modules(__path__))


def module(name):
    if name not in names():
        raise KeyError(name)
    return importlib.import_module(f"{__name__}.{name}")
