* ----------------------------------------------------------------------------
* supply_net.spice  Package supply and on-die decoupling
* ----------------------------------------------------------------------------
* Fixed at every corner, like the channel: it stands for the board and the
* package, not for the IP.

.subckt supply_net vsrc vdd vss
Rpkg  vsrc  vpkg  0.1     $ package and bond resistance
Lpkg  vpkg  vdd   0.3n    $ package inductance
Cdie  vdd   vss   200p    $ on-die decoupling
.ends supply_net
