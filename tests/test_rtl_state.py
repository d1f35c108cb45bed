import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import rtl_state  # noqa: E402

HEAD = """$timescale 1ps $end
$scope module top $end
$scope module u_logic $end
$var wire 1 ! clk $end
$var reg 4 " count [3:0] $end
$var reg 1 # flag $end
$scope function f $end
$var integer 32 $ i [31:0] $end
$upscope $end
$scope module u_seq $end
$var reg 3 % st [2:0] $end
$upscope $end
$upscope $end
$scope module u_logic $end
$scope module u_seq $end
$var reg 5 & \\lc[1] [4:0] $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
"""


def vcd(body):
    f = tempfile.NamedTemporaryFile("w", suffix=".vcd", delete=False)
    f.write(HEAD + body)
    f.close()
    return f.name


class Snapshots(unittest.TestCase):
    def test_two_sections_known_values(self):
        path = vcd("#0\n$dumpvars\n0!\nb1010 \"\n1#\nb10 %\nb111 &\n$end\n#1\n$dumpoff\nx!\nbx \"\n$end\n"
                   "#500\n$dumpon\n1!\nb11 \"\n0#\nb100 %\nb0 &\n$end\n")
        snaps = rtl_state.snapshots(path)
        self.assertEqual([t for t, _ in snaps], [0, 500])
        first, second = snaps[0][1], snaps[1][1]
        self.assertEqual(first["top.u_logic.count"], (4, "1010"))
        self.assertEqual(second["top.u_logic.count"], (4, "0011"))
        self.assertEqual(second["top.u_logic.u_seq.st"], (3, "100"))
        self.assertNotIn("top.u_logic.clk", first)
        self.assertNotIn("top.u_logic.f.i", first)
        lines = rtl_state.preset_lines(second, "top.u_logic", "u", enums={"u_seq.st"})
        self.assertIn("u.count = 4'b0011;", lines)
        self.assertIn("u.u_seq.lc[1] = 5'b00000;", lines)
        self.assertIn("u.u_seq.st = u.u_seq.st.first(); repeat (4) u.u_seq.st = u.u_seq.st.next();", lines)

    def test_unknown_register_fails(self):
        path = vcd("#0\n$dumpvars\n0!\nbx \"\n1#\nb10 %\nb1 &\n$end\n")
        snap = rtl_state.snapshots(path)[0][1]
        with self.assertRaises(rtl_state.VcdError):
            rtl_state.preset_lines(snap, "top.u_logic", "u")

    def test_missing_register_fails(self):
        with self.assertRaises(rtl_state.VcdError):
            rtl_state.snapshots(vcd("#0\n$dumpvars\n0!\nb1 \"\n$end\n"))

    def test_garbled_line_fails(self):
        with self.assertRaises(rtl_state.VcdError):
            rtl_state.snapshots(vcd("#0\n$dumpvars\nb10q1 \"\n$end\n"))

    def test_no_section_fails(self):
        with self.assertRaises(rtl_state.VcdError):
            rtl_state.snapshots(vcd(""))

    def test_enum_registers_of_the_rtl(self):
        root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
        enums = rtl_state.enum_registers(os.path.join(root, "rtl"))
        self.assertIn("u_seq.st", enums)
        self.assertIn("u_wake.st", enums)


if __name__ == "__main__":
    unittest.main()
