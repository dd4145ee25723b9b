import subprocess
import sys


def test_mirror_bank_is_the_generator_output(tmp_path):
    output = tmp_path / "mirror_bank.spice"
    subprocess.run([sys.executable, "scripts/gen_mirror_bank.py", "--output", str(output)],
                   check=True)
    assert output.read_text() == open("circuit/mirror_bank.spice").read()
