# Pump up source out of headroom at the window top

The pump bench gave an up-dn mismatch of -21.5% at ss, 40 uA and vctrl 1.3 V, and -4.7% at 20 uA, with a net charge of -30.8 ps at zero phase error. At 1.71 V only 0.41 V is left above vctrl for the up mirror, its cascode and its switch. The single 1 um up switch dropped 0.25 V at 40 uA and ran in saturation, so the cascode went into triode and the up current fell to 33.5 uA. The dn sink was a fixed copy and kept its 41.6 uA. Even at 0.9 V the PMOS mirror sat near the edge of saturation, and its low output resistance put dn 2% above up at 40 uA.

We no longer try to hold the up current constant at the top. A half-size replica of the up source and the dn sink, with its switches held on, sits on a node (replica) with a 206 fF MIM cap. A small folded-cascode servo with complementary input pairs compares the replica with vctrl and adds its output current to a half-size NMOS reference diode, whose gate also drives the dn sink. The replica's up and dn currents then meet at the vctrl of the moment, and the main dn current follows the main up current, compression included. The up switches are now two fingers of 1 um and the dn switches two fingers of 0.5 um, so the replica can take one finger of each with the same geometry. The wider up switch also halves its drop at the top.

The pump bench now sweeps vctrl from 0.5 to 1.3 V in 0.1 V steps at 20 and 40 uA and prints the worst case as mismatch_window_pct. With `signoff sim signoff/maadll.toml pump --corner tt,ss,ff` at -40 and 85 C, the largest mismatch is 2.1% (ss, 85 C, 40 uA, 1.3 V) against the 4% limit, and below 0.7% at tt and ff. The servo costs about 14 uW, and the pump draws 171 to 179 uW at 20 uA and tt, against 164 uW before.

The net charge at zero error still moves with vctrl. Over the six runs it is -2 to +9 ps at 0.5 V, -17 to -1 ps at 0.9 V and -19 to -9 ps at 1.3 V, against -31 to +3 ps before at the three corner temperatures. It comes from the switch edges, not from the DC mismatch, which is now below 0.2% at 20 uA. A scratch run with the dump node tied ideally to vctrl keeps most of it, and there the dn switches add about -0.3 fC a cycle at ss and -40 C once vctrl is above 0.9 V.
