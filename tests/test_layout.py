import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))
import txcore  # noqa: E402


class KitEnvironmentTest(unittest.TestCase):
    # the kit's PCell library deletes its preprocessed modules by fixed name
    def test_each_build_has_its_own_temporary_folder(self):
        with tempfile.TemporaryDirectory() as one, tempfile.TemporaryDirectory() as two:
            first = txcore.kit_environment(pathlib.Path(one))
            second = txcore.kit_environment(pathlib.Path(two))
            self.assertNotEqual(first["TMPDIR"], second["TMPDIR"])
            for folder, environment in ((one, first), (two, second)):
                self.assertTrue(pathlib.Path(environment["TMPDIR"]).is_dir())
                self.assertTrue(pathlib.Path(environment["TMPDIR"]).is_relative_to(folder))

    def test_kit_is_on_the_path(self):
        with tempfile.TemporaryDirectory() as one:
            environment = txcore.kit_environment(pathlib.Path(one))
            self.assertEqual(environment["KLAYOUT_PATH"], str(txcore.KIT))


if __name__ == "__main__":
    unittest.main()
