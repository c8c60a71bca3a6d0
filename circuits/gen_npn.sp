.subckt gen_npn A C2 DUM VSS

* 16 units against 128, A at every third place of the 12 by 12 core, so that both centroids meet
* Self-heating is off: at about 1 uW a unit it moves a junction by less than 0.01 K, and its thermal nodes
* stall the operating point and the start-up transient when hot.
xq1_01 A A VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq1_02 A A VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq1_03 A A VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq1_04 A A VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq1_05 A A VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq1_06 A A VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq1_07 A A VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq1_08 A A VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq1_09 A A VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq1_10 A A VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq1_11 A A VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq1_12 A A VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq1_13 A A VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq1_14 A A VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq1_15 A A VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq1_16 A A VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_001 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_002 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_003 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_004 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_005 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_006 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_007 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_008 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_009 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_010 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_011 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_012 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_013 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_014 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_015 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_016 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_017 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_018 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_019 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_020 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_021 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_022 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_023 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_024 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_025 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_026 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_027 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_028 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_029 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_030 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_031 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_032 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_033 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_034 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_035 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_036 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_037 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_038 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_039 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_040 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_041 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_042 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_043 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_044 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_045 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_046 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_047 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_048 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_049 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_050 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_051 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_052 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_053 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_054 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_055 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_056 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_057 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_058 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_059 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_060 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_061 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_062 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_063 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_064 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_065 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_066 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_067 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_068 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_069 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_070 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_071 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_072 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_073 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_074 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_075 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_076 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_077 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_078 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_079 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_080 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_081 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_082 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_083 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_084 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_085 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_086 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_087 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_088 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_089 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_090 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_091 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_092 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_093 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_094 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_095 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_096 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_097 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_098 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_099 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_100 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_101 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_102 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_103 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_104 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_105 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_106 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_107 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_108 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_109 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_110 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_111 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_112 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_113 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_114 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_115 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_116 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_117 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_118 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_119 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_120 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_121 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_122 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_123 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_124 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_125 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_126 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_127 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xq2_128 C2 C2 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0

* ring of dummies, diode-connected on DUM: an npn13G2 with no bias stops Newton at 27 and 85 C
xqd_01 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_02 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_03 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_04 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_05 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_06 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_07 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_08 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_09 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_10 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_11 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_12 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_13 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_14 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_15 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_16 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_17 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_18 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_19 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_20 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_21 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_22 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_23 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_24 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_25 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_26 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_27 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_28 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_29 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_30 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_31 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_32 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_33 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_34 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_35 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_36 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_37 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_38 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_39 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_40 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_41 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_42 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_43 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_44 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_45 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_46 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_47 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_48 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_49 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_50 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_51 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
xqd_52 DUM DUM VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u selft=0
.ends gen_npn
