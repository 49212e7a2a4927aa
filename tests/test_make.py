import os
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def load(config):
    """A configuration with its included files: their [library] keys and [[cell]] lists add up."""
    text = tomllib.loads((ROOT / config).read_text())
    included = text.get("include", [])
    library, cells = dict(text.get("library", {})), list(text.get("cell", []))
    osdi = list(text.get("spice", {}).get("osdi", []))
    for name in [included] if isinstance(included, str) else included:
        part = load(name)
        library.update(part["library"])
        cells += part["cell"]
        osdi += part["osdi"]
    return {"library": library, "cell": cells, "osdi": osdi}


def views(config):
    """Every schematic and layout file that a configuration simulates."""
    text = load(config)
    library = text["library"]
    files = {library["schematic"].format(cell=cell) for cell in library["cells"]}
    files |= {cell[key] for cell in text["cell"] for key in ("layout", "extracted") if key in cell}
    files |= set(text["osdi"])
    if "layout" in library:
        files |= {library["layout"].format(cell=cell) for cell in library["cells"]}
    return files


def test_typical_builds_every_view_from_a_clean_tree(tmp_path):
    tracked = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True,
                             check=True).stdout.split()
    for name in tracked:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, tmp_path / name)

    # the simulator itself is left out: `true` takes its place
    home = tmp_path / "home"
    home.mkdir()
    result = subprocess.run(["make", "typical", "SIGNOFF=true"], cwd=tmp_path, capture_output=True,
                            text=True, env={**os.environ, "HOME": str(home)})
    assert result.returncode == 0, result.stdout + result.stderr

    wanted = views("signoff/kumosc.toml")
    assert "build/pex/kumosc.spice" in wanted and "build/gds/kumosc.gds" in wanted
    assert "build/model/kumosc.osdi" in wanted
    missing = sorted(name for name in wanted if not (tmp_path / name).is_file())
    assert not missing, f"make typical left these unbuilt: {missing}"
