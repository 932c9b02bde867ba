"""One bench on a patched copy and on the project"""
import argparse
import os
import shutil
import subprocess
import sys


def tracked_files(root):
    """The project's tracked files, or every file outside build/ where git is missing."""
    try:
        listed = subprocess.run(["git", "ls-files"], cwd=root, capture_output=True, text=True,
                                check=True).stdout.split()
    except (OSError, subprocess.CalledProcessError):
        listed = []
        for folder, subfolders, files in os.walk(root):
            subfolders[:] = [name for name in subfolders if name not in ("build", ".git")]
            listed += [os.path.relpath(os.path.join(folder, name), root) for name in files]
    if not listed:
        raise SystemExit("patched run: no project files found")
    return listed


def copy_project(root, target):
    if os.path.isdir(target):
        shutil.rmtree(target)
    for name in tracked_files(root):
        destination = os.path.join(target, name)
        os.makedirs(os.path.dirname(destination), exist_ok=True)
        shutil.copy2(os.path.join(root, name), destination)


def sim_command(benches, corner, at=()):
    """The schematic run of some benches at one or more corners, with any supply or temperature."""
    command = ["signoff", "sim", "signoff/vco.toml", *benches, "--corner", corner]
    for setting in at:
        name, _, value = setting.partition("=")
        if not name or not value:
            raise SystemExit(f"patched run: --at takes NAME=VALUE, not '{setting}'")
        command += ["--at", setting]
    # Both runs use the core's schematic, since an extraction would not see the patch.
    return command + ["--schematic", "--samples", "0", "-j", "1"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("patch")
    parser.add_argument("bench", nargs="+")
    parser.add_argument("--corner", default="slow_cold", help="one corner, or several with commas")
    parser.add_argument("--at", action="append", default=[],
                        help="NAME=VALUE for vdd, vlogic or temp, once for each")
    options = parser.parse_args(argv)
    root = os.getcwd()
    if not os.path.isfile(options.patch):
        raise SystemExit(f"patched run: no patch {options.patch}")
    command = sim_command(options.bench, options.corner, options.at)
    name = os.path.splitext(os.path.basename(options.patch))[0]
    copy = os.path.join(root, "build", "patched", name)

    print(f"patched run: copying the project to {copy} and applying {options.patch}", flush=True)
    copy_project(root, copy)
    with open(options.patch) as handle:
        subprocess.run(["patch", "-p1", "-s"], cwd=copy, stdin=handle, check=True)
    # Build all but the layout, which checks the core's sizes against the drawing and so stops
    # any patch that resizes a core device.
    subprocess.run(["make", "-s", "logic", "saves", "model"], cwd=copy, check=True)

    where = options.corner + "".join(f" {setting}" for setting in options.at)
    print(f"patched run: {' '.join(options.bench)} at {where} on the copy and on the project, "
          "in parallel", flush=True)
    runs = {
        "patched": subprocess.Popen(command + ["--out", "build/signoff/patched"], cwd=copy,
                                    stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True),
        "project": subprocess.Popen(command + ["--out", f"build/signoff/reference_{name}"],
                                    cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                    text=True),
    }
    failed = False
    for label, process in runs.items():
        output = process.communicate()[0]
        print(f"patched run: {label}")
        for line in output.splitlines():
            if line.startswith(tuple(f"{bench} " for bench in options.bench) + ("row ",)):
                print(f"  {line}")
        if process.returncode not in (0, 1):
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
