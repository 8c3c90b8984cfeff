import shutil

import pytest

from model import run as model


def require(tool):
    # A missing simulator fails the test, it is never a skip.
    assert shutil.which(tool), f"{tool} is not installed"


@pytest.fixture(scope="session")
def verilator_binary(tmp_path_factory):
    require("verilator")
    return model.build(tmp_path_factory.mktemp("verilator"))


@pytest.fixture(scope="session")
def icarus_image(tmp_path_factory):
    require("iverilog")
    require("vvp")
    return model.build_icarus(tmp_path_factory.mktemp("icarus"))
