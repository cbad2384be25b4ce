#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# setup.sh  install what the benches, layout and tests need
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

# pip needs a home folder, which a clean CI job may leave empty
export HOME="${HOME:-$(mktemp -d)}"

# system packages
export DEBIAN_FRONTEND=noninteractive
sudo=""
[ "$(id -u)" -eq 0 ] || sudo=sudo
$sudo apt-get update -qq
$sudo apt-get install -y -qq make > /dev/null

# python packages
python3 -m pip install -q -r requirements.txt

# tools and kit installed with the machine
for tool in signoff ngspice magic netgen klayout iverilog vvp verilator; do
  command -v "$tool" > /dev/null || { echo "missing tool: $tool"; exit 1; }
done
[ -d "${PDK_ROOT:-}/ihp-sg13g2" ] || { echo "missing kit: \$PDK_ROOT/ihp-sg13g2"; exit 1; }
