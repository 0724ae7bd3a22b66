import shutil
import subprocess
from pathlib import Path


class ModelError(Exception):
    pass


def compile_model(source, osdi):
    compiler = shutil.which("openvaf")
    if compiler is None:
        raise ModelError("openvaf not found on PATH")
    Path(osdi).parent.mkdir(parents=True, exist_ok=True)
    done = subprocess.run([compiler, str(source), "-o", str(osdi)], capture_output=True, text=True)
    if done.returncode != 0 or not Path(osdi).exists():
        raise ModelError(f"openvaf failed on {source}: {(done.stdout + done.stderr).strip()[-400:]}")
    return Path(osdi)


def within(tolerances, figure, model, transistors):
    kind, limit = tolerances[figure]
    difference = model - transistors
    return abs(difference if kind == "absolute" else difference / transistors) <= limit
