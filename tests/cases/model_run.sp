model: typed-out model bench deck
.include /nonexistent/header.spice
.param code=3
.param cfixed=7.411e-12
.param cbit0=5.29e-13
.param cbit1=1.06e-12
.param cbit2=2.12e-12
.param rin=49000
.param rdamp=50000
.param rfb=50000
.param r2=100000
.param rsrc=1000
.param a0=1000
.param gbw=13e6
.param vn=1.5e-08
.param fk=25000

.model filt aaf code={code} cfixed={cfixed} cbit0={cbit0} cbit1={cbit1} cbit2={cbit2}
+ rin={rin} rsrc={rsrc} rdamp={rdamp} rfb={rfb} r2={r2}
+ a01={a0} gbw1={gbw} vn1={vn} fk1={fk}
+ a02={a0} gbw2={gbw} vn2={vn} fk2={fk}

vinp    inp    0      dc {vicm} ac 0.5
vinn    inn    0      dc {vicm} ac 0.5 180
nfilt   inp inn outp outn    filt

.control
ac dec 40 1k 20meg
.endc

.end
