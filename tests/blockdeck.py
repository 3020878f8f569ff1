import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)


def run_bench(folder, deck, stand_in, vdd=1.2):
    """A block's sign-off deck with kit models at tt and a stand-in for the block."""
    title, body = (ROOT / "benches" / deck).read_text().split("\n", 1)
    header = [title, ".lib cornerMOSlv.lib mos_tt", f".param vdd={vdd}", ".temp 27", f".include {CASES / stand_in}"]
    (folder / "run.sp").write_text("\n".join(header) + "\n" + body)
    (folder / ".spiceinit").write_text((KIT / ".spiceinit").read_text() + "set num_threads=1\n")
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=300)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return result, figures
