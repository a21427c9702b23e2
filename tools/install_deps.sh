#!/usr/bin/env bash
# Install build and test dependencies
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
venv=${ILKEEP_VENV:-$root/.venv}
apt_packages=(cmake g++ make libtomlplusplus-dev libgtest-dev rsync iverilog strace e2fsprogs)
python_packages=(pytest==9.2.0 gdstk==1.0.2 klayout==0.30.12)

# Install system packages that are missing
missing=()
for package in "${apt_packages[@]}"; do
    if ! dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "install ok installed"; then
        missing+=("$package")
    fi
done
if [ ${#missing[@]} -gt 0 ]; then
    echo "install_deps: installing ${missing[*]}"
    if [ "$(id -u)" -ne 0 ]; then
        echo "install_deps: error: root is needed to install ${missing[*]}" >&2
        exit 1
    fi
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
else
    echo "install_deps: system packages present"
fi

# Create the Python environment for the tests
if [ ! -x "$venv/bin/python" ]; then
    echo "install_deps: creating $venv"
    python3 -m venv "$venv"
fi
if ! "$venv/bin/python" -c "import pytest, gdstk, klayout.db" 2>/dev/null; then
    echo "install_deps: installing ${python_packages[*]} into $venv"
    "$venv/bin/python" -m pip install --quiet --disable-pip-version-check "${python_packages[@]}"
fi
"$venv/bin/python" -c "import pytest, gdstk, klayout.db; print('install_deps: pytest', pytest.__version__, 'gdstk', gdstk.__version__)"

# Check the tools that the flow runs in place
for tool in signoff ngspice klayout magic netgen; do
    if ! command -v "$tool" >/dev/null; then
        echo "install_deps: error: $tool is not on PATH" >&2
        exit 1
    fi
done
if [ -z "${PDK_ROOT:-}" ]; then
    echo "install_deps: error: PDK_ROOT is not set; set it to the folder that holds ihp-sg13g2" >&2
    exit 1
fi
if [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then
    echo "install_deps: error: $PDK_ROOT/ihp-sg13g2 is not a folder; set PDK_ROOT to the folder that holds ihp-sg13g2" >&2
    exit 1
fi
echo "install_deps: done"
