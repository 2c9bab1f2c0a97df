"""Tests of tools/check_environment with stand-in ngspice and signoff commands and kit folders."""
import os
import subprocess
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "check_environment"


def command(folder, name, text):
    path = folder / name
    path.write_text(f"#!/bin/sh\n{text}\n")
    path.chmod(0o755)


def kit(root, name="sky130A"):
    for part in ("libs.tech/combined/sky130.lib.spice", "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"):
        path = root / name / part
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("* stand-in\n")
    return root


def run(tmp_path, ngspice_says=None, signoff=True, pdk_root=None):
    tools = tmp_path / "bin"
    tools.mkdir(exist_ok=True)
    if ngspice_says is not None:
        command(tools, "ngspice", f"echo '{ngspice_says}'")
    if signoff:
        command(tools, "signoff", "exit 0")
    env = {"PATH": f"{tools}:/usr/bin:/bin"}
    if pdk_root is not None:
        env["PDK_ROOT"] = str(pdk_root)
    return subprocess.run([str(SCRIPT)], env=env, capture_output=True, text=True)


def test_everything_present_passes(tmp_path):
    result = run(tmp_path, "** ngspice-45 : Circuit level simulation program", pdk_root=kit(tmp_path / "pdk"))
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""


def test_newer_ngspice_passes(tmp_path):
    result = run(tmp_path, "** ngspice-46 : Circuit level simulation program", pdk_root=kit(tmp_path / "pdk"))
    assert result.returncode == 0, result.stderr


def test_old_ngspice_fails_with_its_version(tmp_path):
    result = run(tmp_path, "** ngspice-44 : Circuit level simulation program", pdk_root=kit(tmp_path / "pdk"))
    assert result.returncode != 0
    assert "ngspice 44" in result.stderr and "45 or later" in result.stderr


def test_missing_ngspice_fails(tmp_path):
    result = run(tmp_path, None, pdk_root=kit(tmp_path / "pdk"))
    assert result.returncode != 0
    assert "ngspice is not on PATH" in result.stderr


def test_garbled_version_fails(tmp_path):
    result = run(tmp_path, "ngspice, some version", pdk_root=kit(tmp_path / "pdk"))
    assert result.returncode != 0
    assert "no version" in result.stderr


def test_unset_pdk_root_fails(tmp_path):
    result = run(tmp_path, "** ngspice-45 :")
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr


def test_wrong_kit_fails(tmp_path):
    result = run(tmp_path, "** ngspice-45 :", pdk_root=kit(tmp_path / "pdk", "nokit"))
    assert result.returncode != 0
    assert "holds no sky130A" in result.stderr


def test_missing_signoff_fails(tmp_path):
    result = run(tmp_path, "** ngspice-45 :", signoff=False, pdk_root=kit(tmp_path / "pdk"))
    assert result.returncode != 0
    assert "signoff is not on PATH" in result.stderr
