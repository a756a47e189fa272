# ugdc__fill_vddl

filler carrying the VDDL strap. 3 sites, 1.44 x 3.33 um = 4.80 um^2.

![layout](ugdc__fill_vddl.layout.png)

| pin | direction | swings to / supply | layer |
|---|---|---|---|
| VDDL | supply | - | met2 strap, y = 1.665 um, full width |
| VGND | supply | - | met1 |
| VNB | supply | - | met1 |
| VPB | supply | - | met1 |
| VPWR | supply | - | met1 |

No logic: the tests check that no supply sources or sinks DC current in its extracted netlist.

## Devices (from the CDL)

| device | model | nets | W um | L um |
|---|---|---|---|---|
| XMC | sky130_fd_pr__nfet_01v8 | VGND VDDL VGND VNB | 1.00 | 0.50 |

