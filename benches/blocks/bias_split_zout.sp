* =============================================================================
* bias_split_zout.sp  mirror output current and output resistance
* =============================================================================
.include ../../circuits/bias_split.sp

VDD   VDDA 0 {vdd}
VREF  VDDR 0 {vdd}
IREF  VDDR IBIAS 10u
VPD   PD   0 0
VPDB  PDB  0 {vdd}
VO1   O1 0 0.5
VO2   O2 0 0.5
VO3   O3 0 0.5
VO4   O4 0 0.5
VO5   O5 0 0.5
VO6   O6 0 0.5
XSPL  VDDA 0 IBIAS PD PDB O1 O2 O3 O4 O5 O6 bias_split

.control
* OUT1 over 0.4 V to 0.8 V, the range of the VCP line of a bias block, and
* the output resistance over 0.5 V to 0.7 V and over the whole range
dc vo1 0.4 0.8 0.01
let iout = i(vo1)
meas dc i04 find iout at=0.4
meas dc i05 find iout at=0.5
meas dc i06 find iout at=0.6
meas dc i07 find iout at=0.7
meas dc i08 find iout at=0.8
let out_ua = -i06*1e6
let zout_mohm = 0.2/(i05 - i07)/1e6
let zout_wide_mohm = 0.4/(i04 - i08)/1e6
print out_ua zout_mohm zout_wide_mohm
print v(ibias)[0]
rusage all
* The analysis time of rusage is elapsed time in this build, so the process's
* own CPU time is read from /proc (ngspice is the shell's parent).
shell python3 -c "import os; up = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); me = up(int(up(os.getppid())[1])); print('\\nProcess CPU time (seconds) =', (int(me[11]) + int(me[12])) / os.sysconf('SC_CLK_TCK'))"
.endc
.end
