# Layout plot script tests

import contextlib
import importlib.util
import io
import os
import pathlib
import stat
import tempfile
import unittest
from unittest import mock

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("flow_layout", ROOT / "scripts" / "flow_layout.py")
flow_layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow_layout)


class RunFolder:
    # A flow run folder with an empty GDS and a stand-in for KLayout's interpreter

    def __init__(self, interpreter_text=None):
        self.interpreter_text = interpreter_text

    def __enter__(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.run = pathlib.Path(self.temporary.name) / "run"
        gds = self.run / flow_layout.STAGE / "6_final.gds"
        gds.parent.mkdir(parents=True)
        gds.write_bytes(b"")
        self.python = pathlib.Path(self.temporary.name) / "python"
        if self.interpreter_text is not None:
            self.python.write_text(self.interpreter_text)
            self.python.chmod(self.python.stat().st_mode | stat.S_IXUSR)
        return self

    def __exit__(self, *error):
        self.temporary.cleanup()

    def draw(self):
        out = self.run / "layout.png"
        with contextlib.redirect_stdout(io.StringIO()):
            flow_layout.draw(self.run, out, "test")


class LayoutTest(unittest.TestCase):
    def test_missing_gds_fails(self):
        print("flow layout: a run without its final GDS fails")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(flow_layout.LayoutError, "missing .*6_final.gds"):
                flow_layout.draw(folder, pathlib.Path(folder) / "layout.png", "test")

    def test_missing_interpreter_fails(self):
        print("flow layout: no PYTHON_EXE fails")
        with RunFolder() as run, mock.patch.dict(os.environ, {}, clear=False):
            os.environ.pop("PYTHON_EXE", None)
            with self.assertRaisesRegex(flow_layout.LayoutError, "PYTHON_EXE is not set"):
                run.draw()

    def test_failed_render_fails(self):
        print("flow layout: a KLayout run that exits with an error fails")
        with RunFolder("#!/bin/sh\necho no layout >&2\nexit 1\n") as run:
            with mock.patch.dict(os.environ, {"PYTHON_EXE": str(run.python)}):
                with self.assertRaisesRegex(flow_layout.LayoutError, "KLayout failed .*no layout"):
                    run.draw()

    def test_garbled_box_fails(self):
        print("flow layout: a box that is not four numbers fails")
        with RunFolder("#!/bin/sh\necho 0 0 28.0\n") as run:
            with mock.patch.dict(os.environ, {"PYTHON_EXE": str(run.python)}):
                with self.assertRaisesRegex(flow_layout.LayoutError, "printed no box: 0 0 28.0"):
                    run.draw()

    def test_missing_image_fails(self):
        print("flow layout: a KLayout run that writes no image fails")
        with RunFolder("#!/bin/sh\necho 0 0 28.0 28.0\n") as run:
            with mock.patch.dict(os.environ, {"PYTHON_EXE": str(run.python)}):
                with self.assertRaisesRegex(flow_layout.LayoutError, "wrote no .*layout_raw.png"):
                    run.draw()


if __name__ == "__main__":
    unittest.main()
