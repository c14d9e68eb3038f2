import pathlib
import subprocess
import sys
import tempfile
import unittest

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import txcore  # noqa: E402

# LAYERS
ACTIV, PSD, NWELL = txcore.ACTIV, txcore.PSD, txcore.NWELL
NSD_BLOCK, PWELL_BLOCK = (7, 21), (46, 21)

# LATCH-UP RULE LU.B IN UM
TIE_REACH = 20.0


def far_from_substrate_ties(cell):
    """Each part of N+ Activ in PWell further than the rule allows from every pSD PWell tie.

    The kit's deck flags only a whole shape that no tie reaches, so a tall finger tied
    at one end passes it. This measures each part, with round corners."""
    def layer(pair):
        return cell.get_polygons(layer=pair[0], datatype=pair[1])
    outside = layer(NWELL) + layer(PWELL_BLOCK)
    activ = layer(ACTIV)
    n_activ = gdstk.boolean(gdstk.boolean(activ, layer(PSD) + layer(NSD_BLOCK), "not"), outside, "not")
    ties = gdstk.boolean(gdstk.boolean(activ, layer(PSD), "and"), outside, "not")
    reach = gdstk.offset(ties, TIE_REACH, join="round", tolerance=0.005)
    return [part for part in gdstk.boolean(n_activ, reach, "not") if part.area() > 1e-4]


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


class SubstrateTieTest(unittest.TestCase):
    @staticmethod
    def finger(ties):
        """A 1.6 by 32 um N+ Activ finger with pSD ties 0.6 um tall at the given heights."""
        cell = gdstk.Cell("finger")
        cell.add(gdstk.rectangle((0, 0), (1.6, 32), layer=ACTIV[0], datatype=ACTIV[1]))
        for y in ties:
            cell.add(gdstk.rectangle((-0.5, y - 0.3), (2.1, y + 0.3), layer=ACTIV[0], datatype=ACTIV[1]))
            cell.add(gdstk.rectangle((-0.7, y - 0.5), (2.3, y + 0.5), layer=PSD[0], datatype=PSD[1]))
        return cell

    def test_finger_tied_at_one_end_is_out_of_reach(self):
        far = far_from_substrate_ties(self.finger([-1.65]))
        self.assertEqual(len(far), 1)
        self.assertAlmostEqual(far[0].bounding_box()[0][1], -1.35 + TIE_REACH, delta=0.01)

    def test_finger_tied_at_both_ends_is_in_reach(self):
        self.assertEqual(far_from_substrate_ties(self.finger([-1.65, 34.6])), [])

    def test_finger_in_nwell_is_not_counted(self):
        cell = self.finger([-1.65])
        cell.add(gdstk.rectangle((-1, 0), (3, 32), layer=NWELL[0], datatype=NWELL[1]))
        self.assertEqual(far_from_substrate_ties(cell), [])

    def test_core_layout(self):
        with tempfile.TemporaryDirectory() as folder:
            gds = pathlib.Path(folder, "loira_txcore.gds")
            subprocess.run([sys.executable, str(ROOT / "layout" / "txcore.py"), "--gds", str(gds), "--png", ""],
                           cwd=ROOT, check=True, capture_output=True, text=True)
            library = gdstk.read_gds(str(gds))
            top = next(cell for cell in library.top_level() if cell.name == txcore.TOP)
            far = [part.bounding_box() for part in far_from_substrate_ties(top)]
            self.assertEqual(far, [], f"N+ Activ further than {TIE_REACH} um from a substrate tie")


if __name__ == "__main__":
    unittest.main()
