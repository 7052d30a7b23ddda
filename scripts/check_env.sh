#!/usr/bin/env bash
# Tools and kit that every make target needs

kit=${KIT:-ihp-sg13g2}
status=0

for tool in ngspice xschem magic signoff python3 make iverilog vvp verilator; do
  if ! command -v "$tool" >/dev/null 2>&1; then
    echo "error: $tool not found on PATH" >&2
    status=1
  fi
done

# The model's testbench reads its files into SystemVerilog strings, which Icarus reads from version 13 on.
if command -v iverilog >/dev/null 2>&1; then
  icarus=$(iverilog -V 2>/dev/null | sed -n 's/^Icarus Verilog version \([0-9]*\).*/\1/p' | head -1)
  if [ -z "$icarus" ] || [ "$icarus" -lt 13 ]; then
    echo "error: iverilog on PATH is version ${icarus:-unknown}, and the model needs Icarus Verilog 13 or later" >&2
    status=1
  fi
fi

if [ -z "${PDK_ROOT:-}" ]; then
  echo "error: PDK_ROOT is not set (it must hold the kit $kit)" >&2
  exit 1
fi

kit_dir=$PDK_ROOT/$kit
if [ ! -d "$kit_dir" ]; then
  echo "error: kit $kit not found under $PDK_ROOT (set PDK_ROOT, or KIT=ihp-sg13g2)" >&2
  exit 1
fi
if [ ! -d "$kit_dir/libs.tech/ngspice" ]; then
  echo "error: kit $kit has no libs.tech/ngspice under $kit_dir" >&2
  status=1
fi
if [ ! -f "$kit_dir/libs.tech/xschem/xschemrc" ]; then
  echo "error: kit $kit has no libs.tech/xschem/xschemrc under $kit_dir" >&2
  status=1
fi

if ! "${PYTHON_EXE:-python3}" -c 'import klayout.db' 2>/dev/null; then
  echo "error: ${PYTHON_EXE:-python3} has no klayout module (set PYTHON_EXE)" >&2
  status=1
fi

exit $status
