import subprocess

import pytest

from saulen import devices


def test_every_pcell_run_has_its_own_temp_folder(tmp_path, monkeypatch):
    # the kit's PCell library writes its preprocessed modules to a fixed name in the temp folder
    seen = []

    def fake_run(command, env, **_):
        seen.append(env)
        out = command[command.index("-rd") + 1].split('"out": "')[1].split('"')[0]
        with open(out, "wb") as handle:
            handle.write(b"")
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(devices.subprocess, "run", fake_run)
    devices.pcell_gds("cmim", {"w": "5u", "l": "5u"}, tmp_path / "one")
    devices.pcell_gds("cmim", {"w": "6u", "l": "6u"}, tmp_path / "two")
    folders = [env["TMPDIR"] for env in seen]
    assert len(set(folders)) == 2
    assert all("saulen-klayout-" in folder for folder in folders)
    assert all(env["PYTHONDONTWRITEBYTECODE"] == "1" for env in seen)


def test_failed_pcell_run_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(devices.subprocess, "run",
                        lambda command, **_: subprocess.CompletedProcess(command, 1, "", "no PCell"))
    with pytest.raises(RuntimeError, match="could not draw"):
        devices.pcell_gds("nokit_device", {}, tmp_path)
