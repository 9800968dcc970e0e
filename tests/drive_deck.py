import subprocess


def run_drive_deck(folder, title, sources, control):
    """Run a deck of sources with the given control lines in ngspice, which must succeed, and give its output."""
    deck = folder / "drive.sp"
    deck.write_text("\n".join([title, *sources, ".control", "set num_threads=1", *control, ".endc", ".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout
