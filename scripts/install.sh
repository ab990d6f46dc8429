#!/bin/sh
# Install missing packages
set -e
# time: the flow in $FLOW_HOME runs each of its steps under /usr/bin/time
packages="ccache cmake g++ make patch libboost-dev libeigen3-dev libgtest-dev time"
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

# Python modules: klayout for GDS read-back and XOR, NumPy for characterisation, pytest for the checks' own tests
python=${PYTHON_EXE:-python3}
for module in klayout numpy pytest; do
  if ! "$python" -c "import $module" 2> /dev/null; then
    echo "installing the $module module for $python"
    "$python" -m pip install --quiet "$module"
  fi
done
