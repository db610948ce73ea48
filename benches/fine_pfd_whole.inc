* Line and interpolator bench: the whole PFD, enabled, for the lock runs
* enable rises with the reset, before the first fb edge, so the PFD starts on its own synchroniser
venable enable_source 0 pwl(0 0 {t_reset} 0 {t_reset+100p} {vdd})
renable enable_source pfd_enable 1k
xpfd tap0c tap8c tap7c pfd_enable up upb dn dnb supply 0 pfd
cw_pfd_enable pfd_enable 0 3f
