import importlib.util
import os
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))


def post(name):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, "benches", "post", name + ".py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_post(name, folder):
    return subprocess.run([sys.executable, os.path.join("benches", "post", name + ".py")], cwd=ROOT,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)
