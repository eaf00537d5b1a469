# The cmfb's offset is 1.5 mV at 3 sigma against 1 mV

Seen: 30 samples at tt (the sign-off's seeds 1 to 30, benches/cmfb.sp, worse node with its sign):
mean -0.08 mV, sigma 0.47 mV: -1.49 to +1.32 mV at 3 sigma. Each node alone: sigma 0.29 and 0.32
mV (scratch seeds). Systematic: -0.10 mV tt, -0.37 ss_hot, -0.84 ss_cold, +0.10 ff_cold.
Cause: at 20 uA the pair's 800 um2 gives 0.17 mV (1 sigma); the mirrors that fold the output down
to vcmfb (notes/cmfb-headroom.md) add 0.23 (lvt pMOS Vth, 10.9 mV um against the nMOS's 3.4), 0.08
(their resistors), 0.15 (nMOS) and 0.07 mV: 0.33 mV, from 1 mV sensitivity steps on each device in
the cell. Larger mirrors lower their poles: lvt pMOS W=40 L=8 over 39 kOhm and nMOS W=40 L=16
gave 0.27 mV but 44 deg at the pair's gate; the worse-of-two-nodes figure adds about 40 % to sigma.
A degenerated mirror's share goes as n kT/q over its resistor's drop, not with the current.
Fix: not found within 20 uA; the row stays unmet with this figure. Left: more drop on the pMOS
mirrors' resistors (0.23 V now; the pair keeps 0.14 V over vdsat at ss_cold), larger mirrors with
a loop that tolerates their poles, or an output stage without the nMOS mirror.
Run: benches/cmfb.sp through signoff sim at tt with --samples 30 (the gm cells' units paralleled),
dev.
