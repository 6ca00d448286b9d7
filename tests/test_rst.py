# =============================================================================
# test_rst.py : paths and commands as generated pages name them
# =============================================================================

import pytest

from talvo.rst import LocalPath, project_command, project_path


def test_paths_inside_the_project_are_made_relative(tmp_path):
    assert project_path(tmp_path / "build" / "cross", tmp_path) == "build/cross"
    assert project_path("build/cross", tmp_path) == "build/cross"
    assert project_command(f"signoff sim x.toml top --out {tmp_path}/build/cross/top -j 2", tmp_path) == \
        "signoff sim x.toml top --out build/cross/top -j 2"


def test_path_outside_the_project_fails(tmp_path):
    with pytest.raises(LocalPath, match="outside the project"):
        project_path("/tmp/ci/build/signoff/talvo", tmp_path / "project")
    with pytest.raises(LocalPath):
        project_command("signoff sim x.toml --out /tmp/ci/build/cross", tmp_path / "project")
