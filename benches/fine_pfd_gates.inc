* Line and interpolator bench: the idle PFD as its input gates and idle outputs
* PFD: ref_in and fb_in, each loaded as in pfd (two small inverters and one inverter on ref_b, as on fb_b)
xpfd_ref tap0c pfd_ref_b supply 0 pfd_inv_small
xpfd_ref_d1 pfd_ref_b pfd_ref_d1 supply 0 pfd_inv_small
xpfd_ref_dummy pfd_ref_b pfd_ref_dummy supply 0 pfd_inv
xpfd_ref_sync pfd_ref_b pfd_ref_sync supply 0 pfd_inv_small
xpfd_fb tap8c pfd_fb_b supply 0 pfd_inv_small
xpfd_fb_d1 pfd_fb_b pfd_fb_d1 supply 0 pfd_inv_small
xpfd_fb_start pfd_fb_b pfd_fb_start supply 0 pfd_inv
xpfd_fb_sync pfd_fb_b pfd_fb_sync supply 0 pfd_inv_small
cpfd_ref_d1 pfd_ref_d1 0 1f
cpfd_ref_dummy pfd_ref_dummy 0 2f
cpfd_ref_sync pfd_ref_sync 0 1f
cpfd_fb_d1 pfd_fb_d1 0 1f
cpfd_fb_start pfd_fb_start 0 2f
cpfd_fb_sync pfd_fb_sync 0 1f
* the PFD's idle outputs, as pfd drives them with enable low
rup low_levels up 1k
rdn low_levels dn 1k
rupb high_levels upb 1k
rdnb high_levels dnb 1k
