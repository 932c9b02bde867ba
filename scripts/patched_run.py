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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("patch")
    parser.add_argument("bench")
    parser.add_argument("--corner", default="slow_cold")
    options = parser.parse_args(argv)
    root = os.getcwd()
    name = os.path.splitext(os.path.basename(options.patch))[0]
    copy = os.path.join(root, "build", "patched", name)

    print(f"patched run: copying the project to {copy} and applying {options.patch}", flush=True)
    copy_project(root, copy)
    with open(options.patch) as handle:
        subprocess.run(["patch", "-p1", "-s"], cwd=copy, stdin=handle, check=True)
    subprocess.run(["make", "-s", "all"], cwd=copy, check=True)

    # Both runs use the core's schematic, since an extraction would not see the patch.
    command = ["signoff", "sim", "signoff/vco.toml", options.bench, "--corner", options.corner,
               "--schematic", "--samples", "0"]
    print(f"patched run: {options.bench} at {options.corner} on the copy and on the project, "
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
            if line.startswith(f"{options.bench} ") or line.startswith("row "):
                print(f"  {line}")
        if process.returncode not in (0, 1):
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
