#!/bin/sh
# installs the Debian packages that make and .ci/run use, then checks the tools that come with
# the machine
set -eu

missing=""
for package in tcl tcllib make g++ gnuplot-nox; do
  dpkg -s "$package" >/dev/null 2>&1 || missing="$missing $package"
done
if [ -n "$missing" ]; then
  sudo=""
  [ "$(id -u)" -eq 0 ] || sudo="sudo"
  $sudo apt-get update -qq
  DEBIAN_FRONTEND=noninteractive $sudo apt-get install -y -qq $missing
fi

for tool in ngspice xschem magic netgen signoff tclsh verilator gnuplot; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done
[ -d "${PDK_ROOT:-/opt/pdk}/sky130A" ] || { echo "PDK_ROOT does not hold sky130A"; exit 1; }
