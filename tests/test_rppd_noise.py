import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

BOLTZMANN = 1.380649e-23
CELSIUS = 25.0
CURRENT = 1e-6


def kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    folder = Path(root, "ihp-sg13g2", "libs.tech", "ngspice")
    assert folder.is_dir(), f"{folder} is missing"
    return folder


def test_rppd_makes_the_thermal_noise_of_its_own_resistance(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the path"
    folder = kit()
    osdi = [folder / "osdi" / name for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi))

    # 1 uA sets the operating point, so the resistance is read from the same run
    (tmp_path / "rppd.spice").write_text(f"""rppd thermal noise
.lib {folder}/models/cornerRES.lib res_typ
.temp {CELSIUS}
itest 0 top dc {CURRENT} ac 1
xr top 0 0 rppd w=2u l=20u
.control
op
print v(top)
noise v(top) itest dec 10 100k 1meg
setplot noise1
print onoise_spectrum[0]
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", "rppd.spice"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stdout + done.stderr
    voltage = re.search(r"^v\(top\) = (\S+)", done.stdout, re.M)
    density = re.search(r"^onoise_spectrum\[0\] = (\S+)", done.stdout, re.M)
    assert voltage and density, done.stdout

    resistance = float(voltage[1]) / CURRENT
    assert 2000 < resistance < 4000
    expected = math.sqrt(4 * BOLTZMANN * (CELSIUS + 273.15) * resistance)
    assert float(density[1]) == pytest.approx(expected, rel=0.03)
