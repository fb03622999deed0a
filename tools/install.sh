#!/usr/bin/env bash
# Install what Mebus needs and is missing, then report the EDA tools it calls.
set -euo pipefail

cd "$(dirname "$0")/.."
PYTHON=${PYTHON:-python3}

# Debian packages
# rsync copies the shared lock, patch plants the signoff faults, and signoff
# lists the tracked files with git when it copies the project for a fault.
debian_packages=(make git rsync patch)
missing=()
for package in "${debian_packages[@]}"; do
    if ! dpkg -s "$package" >/dev/null 2>&1; then
        missing+=("$package")
    fi
done
if ((${#missing[@]})); then
    echo "apt: installing ${missing[*]}"
    apt-get update
    DEBIAN_FRONTEND=noninteractive apt-get install -y "${missing[@]}"
else
    echo "apt: ${debian_packages[*]} present"
fi

# Python packages
# The list is pyproject's dependencies. A package is installed only when its
# import fails, and never with --user or a cache, so an empty HOME works.
mapfile -t wanted < <("$PYTHON" - <<'EOF'
import importlib
import re
import tomllib

imports = {"liberty-parser": "liberty.parser"}
with open("pyproject.toml", "rb") as file:
    requirements = tomllib.load(file)["project"]["dependencies"]
for requirement in requirements:
    name = re.match(r"[A-Za-z0-9_.-]+", requirement).group(0)
    try:
        importlib.import_module(imports.get(name, name.replace("-", "_").lower()))
    except ImportError:
        print(requirement)
EOF
)
if ((${#wanted[@]})); then
    echo "pip: installing ${wanted[*]}"
    "$PYTHON" -m pip install --no-cache-dir --root-user-action=ignore "${wanted[@]}"
else
    echo "pip: every dependency in pyproject.toml imports"
fi

# EDA tools
# These come with the machine, not from a Debian package of ours, so a missing
# one stops the install.
status=0
version() {
    local tool=$1
    shift
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "missing tool: $tool is not on PATH" >&2
        status=1
        return
    fi
    local text
    if ! text=$("$tool" "$@" </dev/null 2>&1); then
        echo "broken tool: '$tool $*' failed" >&2
        status=1
        return
    fi
    text=$(grep -m1 -v -e '^\*\*\**$' -e '^[[:space:]]*$' <<<"$text" || true)
    printf '%-8s %s\n' "$tool" "${text#\*\* }"
}
version ngspice --version
version sta -version
version yosys -V
version magic --version
version signoff --version
exit $status
