"""Shared set-up of the tests: the benches and the model importable from the project root."""
import importlib.util
import os
import sys

# Run NumPy's linear algebra on one thread: the tests' matrices are tiny, and on a machine busy
# with simulations a thread pool makes them fifty times slower.
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
for folder in (os.path.dirname(os.path.abspath(__file__)), os.path.join(ROOT, "bench"), ROOT):
    if folder in sys.path:
        sys.path.remove(folder)
    sys.path.insert(0, folder)

# Bind the name model to the package now: the benches put bench/ first on the path, where
# bench/model.py would take the name.
import model  # noqa: E402,F401


def load_bench(name):
    """A bench script of bench/ as a module named NAME_bench (bench/model.py clashes with the
    model package under its own name)."""
    key = name + "_bench"
    if key not in sys.modules:
        path = os.path.join(ROOT, "bench", name + ".py")
        spec = importlib.util.spec_from_file_location(key, path)
        module = importlib.util.module_from_spec(spec)
        sys.modules[key] = module
        spec.loader.exec_module(module)
    return sys.modules[key]
