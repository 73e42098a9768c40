"""Bench posts import the tree they run in."""

import os
import shlex
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def posts():
    found = []
    for config in sorted((ROOT / "signoff").glob("*.toml")):
        for bench in tomllib.loads(config.read_text()).get("bench", []):
            if "post" in bench:
                found.append((f"{config.stem}:{bench['name']}", bench["post"]))
    return found


def test_every_configuration_has_posts():
    assert len(posts()) >= 5


@pytest.mark.parametrize("name,post", posts())
def test_post_imports_this_tree(tmp_path, name, post):
    # a stray homstack on the path must not win
    decoy = tmp_path / "decoy" / "homstack"
    decoy.mkdir(parents=True)
    (decoy / "__init__.py").write_text("raise ImportError('decoy')\n")
    probe = tmp_path / "probe" / "probe.py"
    probe.parent.mkdir()
    probe.write_text("import homstack\nprint(homstack.__file__)\n")

    # the post's own command, with the probe in place of its script
    words = shlex.split(post)
    script = next(index for index, word in enumerate(words) if word.endswith(".py"))
    command = words[:script] + [str(probe)]
    environment = dict(os.environ, PYTHONPATH=str(tmp_path / "decoy"))
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True,
                            check=True)
    assert Path(result.stdout.strip()).resolve() == ROOT / "homstack" / "__init__.py"
