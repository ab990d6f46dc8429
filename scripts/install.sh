#!/bin/sh
# Install missing packages
set -e
packages="cmake g++ make patch libboost-dev libeigen3-dev libgtest-dev"
missing=""
for package in $packages; do
  dpkg -s "$package" > /dev/null 2>&1 || missing="$missing $package"
done
if [ -n "$missing" ]; then
  echo "installing:$missing"
  [ "$(id -u)" -eq 0 ] || sudo=sudo
  $sudo apt-get update -qq
  $sudo env DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $missing
else
  echo "packages present: $packages"
fi

# klayout module for the GDS read-back test
python=${PYTHON_EXE:-python3}
if ! "$python" -c "import klayout.db" 2> /dev/null; then
  echo "installing the klayout module for $python"
  "$python" -m pip install --quiet klayout
fi
