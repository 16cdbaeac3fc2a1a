* ----------------------------------------------------------------------------
* channel.spice  Twinax and package channel model
* ----------------------------------------------------------------------------
* Each leg (inp to outp, inn to outn) is its own 50 ohm line to vss. The two
* legs are not coupled, so the differential impedance is 100 ohm and SDD21
* equals the S21 of one leg. Pads, ESD and the far-end load are not part of
* the channel, and nothing in it scales with a corner.
*
* The loss sits in short RLGC cells that hold almost no delay, and the bulk
* delay of the twinax is a lossless T line behind them. LTRA stalls in
* transient, and TXL and CPL have no valid ac, so none of them is used.

* ----------------------------------------------------------------------------
* Lossy cell
* ----------------------------------------------------------------------------
* Series branch k is r_k in parallel with r_k/(2*pi*f_k), inductive below
* f_k and adding r_k above it. The corners are fitted so that R rises as
* sqrt(f) (skin) and then towards f (dielectric). Every series branch has a
* dual shunt R-C (z0^2/R in series with L/z0^2), so G rises along the same
* curve and the cell stays at z0 at every frequency. Without the duals, the
* internal inductance of a cell with no delay makes it reflect. Values are
* totals for the whole line, divided over n cells.
.subckt channel_loss_cell a b vss
+ n=1 z0=50 rdc=0.1
+ r1=1 f1=20e6 r2=1 f2=150e6 r3=1 f3=1e9 r4=1 f4=6e9 r5=1 f5=35e9
.param pi=3.14159265

* series branches, half each side of the shunt
Rdca  a   s1a  {rdc/(2*n)}
R1a   s1a s2a  {r1/(2*n)}
L1a   s1a s2a  {r1/(4*pi*n*f1)}
R2a   s2a s3a  {r2/(2*n)}
L2a   s2a s3a  {r2/(4*pi*n*f2)}
R3a   s3a s4a  {r3/(2*n)}
L3a   s3a s4a  {r3/(4*pi*n*f3)}
R4a   s4a s5a  {r4/(2*n)}
L4a   s4a s5a  {r4/(4*pi*n*f4)}
R5a   s5a m    {r5/(2*n)}
L5a   s5a m    {r5/(4*pi*n*f5)}

Rdcb  m   s1b  {rdc/(2*n)}
R1b   s1b s2b  {r1/(2*n)}
L1b   s1b s2b  {r1/(4*pi*n*f1)}
R2b   s2b s3b  {r2/(2*n)}
L2b   s2b s3b  {r2/(4*pi*n*f2)}
R3b   s3b s4b  {r3/(2*n)}
L3b   s3b s4b  {r3/(4*pi*n*f3)}
R4b   s4b s5b  {r4/(2*n)}
L4b   s4b s5b  {r4/(4*pi*n*f4)}
R5b   s5b b    {r5/(2*n)}
L5b   s5b b    {r5/(4*pi*n*f5)}

* shunt branches
Rg1   m   g1   {z0*z0*n/r1}
Cg1   g1  vss  {r1/(2*pi*n*f1*z0*z0)}
Rg2   m   g2   {z0*z0*n/r2}
Cg2   g2  vss  {r2/(2*pi*n*f2*z0*z0)}
Rg3   m   g3   {z0*z0*n/r3}
Cg3   g3  vss  {r3/(2*pi*n*f3*z0*z0)}
Rg4   m   g4   {z0*z0*n/r4}
Cg4   g4  vss  {r4/(2*pi*n*f4*z0*z0)}
Rg5   m   g5   {z0*z0*n/r5}
Cg5   g5  vss  {r5/(2*pi*n*f5*z0*z0)}
.ends channel_loss_cell

* ----------------------------------------------------------------------------
* Package trace
* ----------------------------------------------------------------------------
* 4 mm of 50 ohm trace at 6.5 ps/mm as four LC cells around one lossy cell.
* The cells cut off near 50 GHz, well above the 16 GHz of interest. The
* trace loses 0.29 dB at 4 GHz.
.subckt channel_package a b vss
L1    a   n1   0.1625n
C1    n1  vss  0.130p
L2    n1  n2   0.325n
C2    n2  vss  0.130p
L3    n2  n3   0.1625n
Xloss n3  n4   vss  channel_loss_cell n=1 rdc=0.02
+                   r1=0.3 f1=0.2e9 r2=0.5 f2=0.5e9 r3=1.0 f3=3e9
+                   r4=1.5 f4=10e9  r5=1.5 f5=30e9
L4    n4  n5   0.1625n
C4    n5  vss  0.130p
L5    n5  n6   0.325n
C5    n6  vss  0.130p
L6    n6  b    0.1625n
.ends channel_package

* ----------------------------------------------------------------------------
* Twinax
* ----------------------------------------------------------------------------
* 0.5 m at 4.2 ns/m, 7.42 dB at 4 GHz. Six lossy cells carry the loss and
* the T line carries the delay.
.subckt channel_twinax a b vss
Xc1   a   c1   vss  channel_twinax_cell
Xc2   c1  c2   vss  channel_twinax_cell
Xc3   c2  c3   vss  channel_twinax_cell
Xc4   c3  c4   vss  channel_twinax_cell
Xc5   c4  c5   vss  channel_twinax_cell
Xc6   c5  c6   vss  channel_twinax_cell
Tdly  c6  vss  b    vss  z0=50 td=2.08n rel=10
.ends channel_twinax

.subckt channel_twinax_cell a b vss
Xloss a   b    vss  channel_loss_cell n=6 rdc=0.1
+                   r1=3.99 f1=20e6  r2=4.05 f2=150e6 r3=18.7 f3=1e9
+                   r4=44.6 f4=6e9   r5=247  f5=35e9
.ends channel_twinax_cell

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------
.subckt channel inp inn outp outn vss
Xpkgp1  inp  ap   vss  channel_package
Xcabp   ap   bp   vss  channel_twinax
Xpkgp2  bp   outp vss  channel_package

Xpkgn1  inn  an   vss  channel_package
Xcabn   an   bn   vss  channel_twinax
Xpkgn2  bn   outn vss  channel_package
.ends channel
