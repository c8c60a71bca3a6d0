.subckt gen_banba GP A B VDDA VSS

* current sources
* W/L 8 at 30 uA, 0.5 V overdrive, to keep the gate area on GP small
xmpa A GP VDDA VDDA sg13_hv_pmos w=40u l=5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmpb B GP VDDA VDDA sg13_hv_pmos w=40u l=5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* vbe/r1 legs
* fitted with the DAC load for 0.95 V and +0.30 mV/K at code 8
xr1a A VSS VSS rppd w=2u l=40.32u b=5
xr1b B VSS VSS rppd w=2u l=40.32u b=5

* ptat leg
xr0 B C2 VSS rppd w=2u l=50u b=0

* 16 units against 128: the kit draws a 10% area error for every instance, so both sides are repeated units.
* Self-heating is off because at about 1 uW a unit it moves a junction by less than 0.01 K, and its thermal
* nodes keep the dc operating point from converging when hot.
xq1_01 A A VSS VSS npn13G2 Nx=1 selft=0
xq1_02 A A VSS VSS npn13G2 Nx=1 selft=0
xq1_03 A A VSS VSS npn13G2 Nx=1 selft=0
xq1_04 A A VSS VSS npn13G2 Nx=1 selft=0
xq1_05 A A VSS VSS npn13G2 Nx=1 selft=0
xq1_06 A A VSS VSS npn13G2 Nx=1 selft=0
xq1_07 A A VSS VSS npn13G2 Nx=1 selft=0
xq1_08 A A VSS VSS npn13G2 Nx=1 selft=0
xq1_09 A A VSS VSS npn13G2 Nx=1 selft=0
xq1_10 A A VSS VSS npn13G2 Nx=1 selft=0
xq1_11 A A VSS VSS npn13G2 Nx=1 selft=0
xq1_12 A A VSS VSS npn13G2 Nx=1 selft=0
xq1_13 A A VSS VSS npn13G2 Nx=1 selft=0
xq1_14 A A VSS VSS npn13G2 Nx=1 selft=0
xq1_15 A A VSS VSS npn13G2 Nx=1 selft=0
xq1_16 A A VSS VSS npn13G2 Nx=1 selft=0
xq2_001 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_002 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_003 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_004 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_005 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_006 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_007 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_008 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_009 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_010 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_011 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_012 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_013 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_014 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_015 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_016 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_017 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_018 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_019 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_020 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_021 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_022 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_023 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_024 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_025 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_026 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_027 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_028 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_029 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_030 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_031 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_032 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_033 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_034 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_035 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_036 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_037 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_038 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_039 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_040 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_041 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_042 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_043 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_044 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_045 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_046 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_047 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_048 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_049 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_050 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_051 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_052 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_053 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_054 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_055 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_056 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_057 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_058 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_059 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_060 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_061 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_062 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_063 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_064 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_065 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_066 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_067 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_068 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_069 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_070 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_071 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_072 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_073 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_074 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_075 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_076 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_077 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_078 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_079 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_080 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_081 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_082 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_083 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_084 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_085 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_086 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_087 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_088 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_089 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_090 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_091 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_092 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_093 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_094 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_095 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_096 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_097 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_098 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_099 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_100 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_101 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_102 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_103 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_104 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_105 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_106 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_107 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_108 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_109 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_110 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_111 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_112 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_113 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_114 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_115 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_116 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_117 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_118 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_119 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_120 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_121 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_122 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_123 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_124 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_125 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_126 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_127 C2 C2 VSS VSS npn13G2 Nx=1 selft=0
xq2_128 C2 C2 VSS VSS npn13G2 Nx=1 selft=0

* wire load estimate
cwa A VSS 5f
cwb B VSS 5f
cwc C2 VSS 10f
.ends gen_banba
