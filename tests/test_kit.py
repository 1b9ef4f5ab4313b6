"""Kit start-up file tests"""

import os

import pytest

from errnull import kit


def test_spiceinit_resolves_the_kit_paths(tmp_path):
    print("writing the kit's start-up file into a run folder")
    path = kit.spiceinit(tmp_path, ["set numdgt=10"])
    text = path.read_text()
    root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
    assert f"{root}/libs.tech/ngspice/osdi/psp103.osdi" in text
    assert "$PDK" not in text
    assert "set num_threads=1" in text and "set numdgt=10" in text


def test_spiceinit_adds_a_model(tmp_path):
    model = tmp_path / "channel.osdi"
    model.write_bytes(b"")
    text = kit.spiceinit(tmp_path, osdi=[model]).read_text()
    assert text.rstrip().endswith(f"osdi {model}")


def test_missing_model_fails(tmp_path):
    with pytest.raises(kit.KitError):
        kit.spiceinit(tmp_path, osdi=[tmp_path / "absent.osdi"])


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError):
        kit.spiceinit(tmp_path)


def test_unset_kit_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError):
        kit.spiceinit(tmp_path)
