#!/usr/bin/env bash
# installs what the benches, the flow and the tests use; .ci/run, `make loop` and `make test` all call it
set -euo pipefail
cd "$(dirname "$0")/.."

# debian packages
missing=
for package in make; do
  dpkg -s "$package" >/dev/null 2>&1 || missing="$missing $package"
done
if [ -n "$missing" ]; then
  sudo=
  [ "$(id -u)" -eq 0 ] || sudo=sudo
  export DEBIAN_FRONTEND=noninteractive
  $sudo apt-get update -qq
  $sudo apt-get install -y -qq --no-install-recommends $missing >/dev/null
fi

# python packages
python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# tools that come with the machine, not from a registry
for tool in ngspice signoff verilator verilator_coverage iverilog vvp yosys openroad magic netgen klayout; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done

mkdir -p build
touch build/setup.stamp
