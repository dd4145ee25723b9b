import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ota_degen  # noqa: E402


def draw(ly):
    # ota_degen with the larger self-cascode bottoms
    return ota_degen.draw(ly, name="ota_damp", nmos_bottom=(4, 2), pmos_bottom=(1, 1))


if __name__ == "__main__":
    ota_degen.write_cell(draw, "ota_damp")
