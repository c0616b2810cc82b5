#!/bin/bash
# run1.sh variant seed
v=$1; s=$2; d=/tmp/mcx2/r_${v}_$s; rm -rf $d; mkdir -p $d; cd $d
sed -e "s/^.option seed=.*/.option seed=$s/" /tmp/mcx2/base/run.sp > run.sp
cp /tmp/mcx2/cells_$v.spice cells.spice
ln -sf /tmp/mcx2/base/cosim* . 2>/dev/null
OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1
echo "$v $s $(grep '^t_rep_ns =' run.log | awk '{print $3}')"
