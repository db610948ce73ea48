* Line and interpolator bench: the idle PFD as its input gates and idle outputs
* PFD: ref_in and fb_in with the first delay inverter behind each, and the start logic's input gate on tap 7
xpfd_ref tap0c pfd_ref_b supply 0 pfd_inv_small
xpfd_ref_d1 pfd_ref_b pfd_ref_d1 supply 0 pfd_inv_small
xpfd_fb tap8c pfd_fb_b supply 0 pfd_inv_small
xpfd_fb_d1 pfd_fb_b pfd_fb_d1 supply 0 pfd_inv_small
xpfd_early tap7c pfd_early_b supply 0 pfd_inv_small
cpfd_ref_d1 pfd_ref_d1 0 2f
cpfd_fb_d1 pfd_fb_d1 0 2f
cpfd_early_b pfd_early_b 0 3f
* the PFD's idle outputs, as pfd drives them with enable low
rup low_levels up 1k
rdn low_levels dn 1k
rupb high_levels upb 1k
rdnb high_levels dnb 1k
