* bench sources through the bench's source impedances; needs params dcin, release, wake, amp, fin
* and phase
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VAVSS AVSS 0 0
VDVSS DVSS 0 0

* references, 50 ohm each
VREFP refp_source 0 1.3
RREFP refp_source REFP 50
VREFN refn_source 0 0.5
RREFN refn_source REFN 50

* input, 1 kohm each side, dcin + amp*sin(2*pi*fin*t + phase) of full scale, phase in degrees
* With wake = 1 the macro first converts -dcin, is powered down 3.5 us after the release, sees the
* input step to +dcin in power-down and is released again 4 us after the first release.
VINP vinp_source 0 pwl(0 {0.9 + 0.4*dcin*(1 - 2*wake)} {release + 3.7u} {0.9 + 0.4*dcin*(1 - 2*wake)}
+ {release + 3.71u} {0.9 + 0.4*dcin})
VSINP vinp_tone vinp_source sin(0 {0.4*amp} {fin} 0 0 {phase})
RINP vinp_tone VINP 1k
VINN vinn_source 0 pwl(0 {0.9 - 0.4*dcin*(1 - 2*wake)} {release + 3.7u} {0.9 - 0.4*dcin*(1 - 2*wake)}
+ {release + 3.71u} {0.9 - 0.4*dcin})
VSINN vinn_tone vinn_source sin(0 {-0.4*amp} {fin} 0 0 {phase})
RINN vinn_tone VINN 1k

* clock and power-down, 50 ohm, 1 ns edges
VCLK clk_source 0 pulse(0 {dvdd} 0 1n 1n 49n 100n)
RCLK clk_source CLK 50
VPD pd_source 0 pwl(0 {dvdd} {release} {dvdd} {release + 1n} 0 {release + 3.5u} 0
+ {release + 3.5u + 1n} {wake*dvdd} {release + 4u} {wake*dvdd} {release + 4u + 1n} 0)
RPD pd_source PD 50
