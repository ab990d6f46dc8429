# Stand-in ngspice for runner tests

# device currents per finger (A) that agree with the kit's skewed corners
SKEWED = (("tt", 261e-6, 236e-6), ("sf", 281e-6, 217e-6), ("fs", 243e-6, 255e-6))


def tool(folder, name, script):
    """Writes an executable shell script named name into folder and returns its path."""
    folder.mkdir(exist_ok=True)
    path = folder / name
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return path


def install(sizing, tmp_path, monkeypatch, script):
    """Puts an ngspice that runs script, and an empty kit library, in front of the runner."""
    tools = tool(tmp_path / "bin", "ngspice", script).parent
    monkeypatch.setenv("PATH", f"{tools}:{sizing.os.environ['PATH']}")

    kit = tmp_path / "kit"
    (kit / sizing.LIBRARY).parent.mkdir(parents=True)
    (kit / sizing.LIBRARY).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(kit))

    # skip the device-current runs
    table = {corner: {"nfet_full": 1.0, "pfet_full": 1.0, "nfet_half": 1.0, "pfet_half": 1.0}
             for corner in sizing.read_corners()}
    for process, nfet, pfet in SKEWED:
        corner = sizing.Corner(f"{process}_025C_3v30", process, 3.3, 25.0)
        table[corner] = {"nfet_full": nfet, "pfet_full": pfet, "nfet_half": nfet,
                         "pfet_half": pfet}
    monkeypatch.setattr(sizing, "measure_currents", lambda *args: table)
