* testbench fixture

* 10 nA reference with 50 Gohm output resistance
.subckt reference_source vdd iref
ireference vdd iref 10n
routput vdd iref 50g
.ends

* trim code held through 1 kohm a bit
.subckt code_source vss t0 t1 t2 t3 t4 code=10
vbit0 bit0 vss {vdd*(floor(code/1)-2*floor(code/2))}
vbit1 bit1 vss {vdd*(floor(code/2)-2*floor(code/4))}
vbit2 bit2 vss {vdd*(floor(code/4)-2*floor(code/8))}
vbit3 bit3 vss {vdd*(floor(code/8)-2*floor(code/16))}
vbit4 bit4 vss {vdd*(floor(code/16)-2*floor(code/32))}
rbit0 bit0 t0 1k
rbit1 bit1 t1 1k
rbit2 bit2 t2 1k
rbit3 bit3 t3 1k
rbit4 bit4 t4 1k
.ends

* mid-supply bias and 10 kohm a side for a differential source between sp and sn
.subckt input_network vss sp sn inp inn
vcommon common vss {vdd/2}
rcommonp sp common 10k
rcommonn sn common 10k
rsourcep sp inp 10k
rsourcen sn inn 10k
.ends

* next stage, 1 pF a side
.subckt output_load vss outp outn
xcp outp vss cap_cmim w=25.8u l=25.8u
xcn outn vss cap_cmim w=25.8u l=25.8u
.ends

* 32.768 kHz clock and a reset released at a given time, through 10 kohm with 100 ns edges
.subckt clock_source vss clk rst_n period=30.5176u release=300u
vclock clock vss pulse(0 {vdd} {period/2} 100n 100n {period/2-100n} {period})
rclock clock clk 10k
cclock clk vss 10f
vreset reset vss pwl(0 0 {release} 0 {release+100n} {vdd})
rreset reset rst_n 10k
creset rst_n vss 10f
.ends
