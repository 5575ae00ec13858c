* Gamlow trim: R2's upper part as a tapped string, and the tap-select tree

.subckt gamlow_trim vdd vss trim5 trim4 trim3 trim2 trim1 trim0 top bottom vref

* Bit buffers
* 1/0.5 and 2/0.5 um inverters at the rails; a pin only sees two gates.
* TRIM5 is inverted once more than the other bits, so b5 is high for codes
* 0 to 31 and 000000 selects t32.
XN0A b0_b trim0 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP0A b0_b trim0 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN0B b0 b0_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP0B b0 b0_b vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN1A b1_b trim1 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP1A b1_b trim1 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN1B b1 b1_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP1B b1 b1_b vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2A b2_b trim2 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2A b2_b trim2 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2B b2 b2_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2B b2 b2_b vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN3A b3_b trim3 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP3A b3_b trim3 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN3B b3 b3_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP3B b3 b3_b vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN4A b4_b trim4 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP4A b4_b trim4 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN4B b4 b4_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP4B b4 b4_b vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN5A b5 trim5 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP5A b5 trim5 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN5B b5_b b5 vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP5B b5_b b5 vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Trim string, t0 (bottom) to t63 and one segment more to top
* 2 x 1.875 um rppd is 277.4 Ohm at tt, so 32 segments from bottom to t32
* equal two of the core's 4.44 kOhm segments and code 0 keeps R2/R1 = 4.5.
* 1.4 mV a step at 5 uA, 0.12% of VREF.
XR0 bottom t1 vss rppd w=2u l=1.875u
XR1 t1 t2 vss rppd w=2u l=1.875u
XR2 t2 t3 vss rppd w=2u l=1.875u
XR3 t3 t4 vss rppd w=2u l=1.875u
XR4 t4 t5 vss rppd w=2u l=1.875u
XR5 t5 t6 vss rppd w=2u l=1.875u
XR6 t6 t7 vss rppd w=2u l=1.875u
XR7 t7 t8 vss rppd w=2u l=1.875u
XR8 t8 t9 vss rppd w=2u l=1.875u
XR9 t9 t10 vss rppd w=2u l=1.875u
XR10 t10 t11 vss rppd w=2u l=1.875u
XR11 t11 t12 vss rppd w=2u l=1.875u
XR12 t12 t13 vss rppd w=2u l=1.875u
XR13 t13 t14 vss rppd w=2u l=1.875u
XR14 t14 t15 vss rppd w=2u l=1.875u
XR15 t15 t16 vss rppd w=2u l=1.875u
XR16 t16 t17 vss rppd w=2u l=1.875u
XR17 t17 t18 vss rppd w=2u l=1.875u
XR18 t18 t19 vss rppd w=2u l=1.875u
XR19 t19 t20 vss rppd w=2u l=1.875u
XR20 t20 t21 vss rppd w=2u l=1.875u
XR21 t21 t22 vss rppd w=2u l=1.875u
XR22 t22 t23 vss rppd w=2u l=1.875u
XR23 t23 t24 vss rppd w=2u l=1.875u
XR24 t24 t25 vss rppd w=2u l=1.875u
XR25 t25 t26 vss rppd w=2u l=1.875u
XR26 t26 t27 vss rppd w=2u l=1.875u
XR27 t27 t28 vss rppd w=2u l=1.875u
XR28 t28 t29 vss rppd w=2u l=1.875u
XR29 t29 t30 vss rppd w=2u l=1.875u
XR30 t30 t31 vss rppd w=2u l=1.875u
XR31 t31 t32 vss rppd w=2u l=1.875u
XR32 t32 t33 vss rppd w=2u l=1.875u
XR33 t33 t34 vss rppd w=2u l=1.875u
XR34 t34 t35 vss rppd w=2u l=1.875u
XR35 t35 t36 vss rppd w=2u l=1.875u
XR36 t36 t37 vss rppd w=2u l=1.875u
XR37 t37 t38 vss rppd w=2u l=1.875u
XR38 t38 t39 vss rppd w=2u l=1.875u
XR39 t39 t40 vss rppd w=2u l=1.875u
XR40 t40 t41 vss rppd w=2u l=1.875u
XR41 t41 t42 vss rppd w=2u l=1.875u
XR42 t42 t43 vss rppd w=2u l=1.875u
XR43 t43 t44 vss rppd w=2u l=1.875u
XR44 t44 t45 vss rppd w=2u l=1.875u
XR45 t45 t46 vss rppd w=2u l=1.875u
XR46 t46 t47 vss rppd w=2u l=1.875u
XR47 t47 t48 vss rppd w=2u l=1.875u
XR48 t48 t49 vss rppd w=2u l=1.875u
XR49 t49 t50 vss rppd w=2u l=1.875u
XR50 t50 t51 vss rppd w=2u l=1.875u
XR51 t51 t52 vss rppd w=2u l=1.875u
XR52 t52 t53 vss rppd w=2u l=1.875u
XR53 t53 t54 vss rppd w=2u l=1.875u
XR54 t54 t55 vss rppd w=2u l=1.875u
XR55 t55 t56 vss rppd w=2u l=1.875u
XR56 t56 t57 vss rppd w=2u l=1.875u
XR57 t57 t58 vss rppd w=2u l=1.875u
XR58 t58 t59 vss rppd w=2u l=1.875u
XR59 t59 t60 vss rppd w=2u l=1.875u
XR60 t60 t61 vss rppd w=2u l=1.875u
XR61 t61 t62 vss rppd w=2u l=1.875u
XR62 t62 t63 vss rppd w=2u l=1.875u
XR63 t63 top vss rppd w=2u l=1.875u

* Row dummies
XRD0 vss vss vss rppd w=2u l=1.875u
XRD1 vss vss vss rppd w=2u l=1.875u

* Tap-select tree
* 1/0.5 um NMOS switches, 4.3 kOhm each at slow, 2.7 V and -40 C with a
* 1.25 V tap, so six in series stay near 26 kOhm. No DC current flows in
* the tree, so their resistance does not move VREF.

* Level 0 (b0): tap pairs
XS0_0 n0_0 b0_b bottom vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_1 n0_0 b0 t1 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_2 n0_1 b0_b t2 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_3 n0_1 b0 t3 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_4 n0_2 b0_b t4 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_5 n0_2 b0 t5 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_6 n0_3 b0_b t6 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_7 n0_3 b0 t7 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_8 n0_4 b0_b t8 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_9 n0_4 b0 t9 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_10 n0_5 b0_b t10 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_11 n0_5 b0 t11 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_12 n0_6 b0_b t12 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_13 n0_6 b0 t13 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_14 n0_7 b0_b t14 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_15 n0_7 b0 t15 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_16 n0_8 b0_b t16 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_17 n0_8 b0 t17 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_18 n0_9 b0_b t18 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_19 n0_9 b0 t19 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_20 n0_10 b0_b t20 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_21 n0_10 b0 t21 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_22 n0_11 b0_b t22 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_23 n0_11 b0 t23 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_24 n0_12 b0_b t24 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_25 n0_12 b0 t25 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_26 n0_13 b0_b t26 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_27 n0_13 b0 t27 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_28 n0_14 b0_b t28 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_29 n0_14 b0 t29 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_30 n0_15 b0_b t30 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_31 n0_15 b0 t31 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_32 n0_16 b0_b t32 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_33 n0_16 b0 t33 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_34 n0_17 b0_b t34 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_35 n0_17 b0 t35 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_36 n0_18 b0_b t36 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_37 n0_18 b0 t37 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_38 n0_19 b0_b t38 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_39 n0_19 b0 t39 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_40 n0_20 b0_b t40 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_41 n0_20 b0 t41 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_42 n0_21 b0_b t42 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_43 n0_21 b0 t43 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_44 n0_22 b0_b t44 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_45 n0_22 b0 t45 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_46 n0_23 b0_b t46 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_47 n0_23 b0 t47 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_48 n0_24 b0_b t48 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_49 n0_24 b0 t49 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_50 n0_25 b0_b t50 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_51 n0_25 b0 t51 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_52 n0_26 b0_b t52 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_53 n0_26 b0 t53 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_54 n0_27 b0_b t54 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_55 n0_27 b0 t55 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_56 n0_28 b0_b t56 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_57 n0_28 b0 t57 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_58 n0_29 b0_b t58 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_59 n0_29 b0 t59 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_60 n0_30 b0_b t60 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_61 n0_30 b0 t61 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_62 n0_31 b0_b t62 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0_63 n0_31 b0 t63 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Level 1 (b1)
XS1_0 n1_0 b1_b n0_0 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1_1 n1_0 b1 n0_1 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1_2 n1_1 b1_b n0_2 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1_3 n1_1 b1 n0_3 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1_4 n1_2 b1_b n0_4 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1_5 n1_2 b1 n0_5 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1_6 n1_3 b1_b n0_6 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1_7 n1_3 b1 n0_7 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1_8 n1_4 b1_b n0_8 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1_9 n1_4 b1 n0_9 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1_10 n1_5 b1_b n0_10 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1_11 n1_5 b1 n0_11 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1_12 n1_6 b1_b n0_12 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1_13 n1_6 b1 n0_13 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1_14 n1_7 b1_b n0_14 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1_15 n1_7 b1 n0_15 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1_16 n1_8 b1_b n0_16 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1_17 n1_8 b1 n0_17 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1_18 n1_9 b1_b n0_18 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1_19 n1_9 b1 n0_19 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1_20 n1_10 b1_b n0_20 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1_21 n1_10 b1 n0_21 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1_22 n1_11 b1_b n0_22 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1_23 n1_11 b1 n0_23 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1_24 n1_12 b1_b n0_24 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1_25 n1_12 b1 n0_25 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1_26 n1_13 b1_b n0_26 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1_27 n1_13 b1 n0_27 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1_28 n1_14 b1_b n0_28 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1_29 n1_14 b1 n0_29 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1_30 n1_15 b1_b n0_30 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1_31 n1_15 b1 n0_31 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Level 2 (b2)
XS2_0 n2_0 b2_b n1_0 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2_1 n2_0 b2 n1_1 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2_2 n2_1 b2_b n1_2 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2_3 n2_1 b2 n1_3 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2_4 n2_2 b2_b n1_4 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2_5 n2_2 b2 n1_5 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2_6 n2_3 b2_b n1_6 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2_7 n2_3 b2 n1_7 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2_8 n2_4 b2_b n1_8 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2_9 n2_4 b2 n1_9 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2_10 n2_5 b2_b n1_10 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2_11 n2_5 b2 n1_11 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2_12 n2_6 b2_b n1_12 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2_13 n2_6 b2 n1_13 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2_14 n2_7 b2_b n1_14 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2_15 n2_7 b2 n1_15 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Level 3 (b3)
XS3_0 n3_0 b3_b n2_0 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3_1 n3_0 b3 n2_1 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3_2 n3_1 b3_b n2_2 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3_3 n3_1 b3 n2_3 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3_4 n3_2 b3_b n2_4 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3_5 n3_2 b3 n2_5 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3_6 n3_3 b3_b n2_6 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3_7 n3_3 b3 n2_7 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Level 4 (b4)
XS4_0 n4_0 b4_b n3_0 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS4_1 n4_0 b4 n3_1 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS4_2 n4_1 b4_b n3_2 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS4_3 n4_1 b4 n3_3 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Level 5 (b5): root on vref
XS5_0 vref b5_b n4_0 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS5_1 vref b5 n4_1 vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends gamlow_trim
