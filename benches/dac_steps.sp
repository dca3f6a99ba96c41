silgam bias dac output currents over the 32 codes, dac alone

.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0
vsupply vdd 0 {vdd}
vground vss 0 0
iref iref 0 50u
rref_source iref 0 1meg

* code pins through the logic's source resistance
vcode0 code_source0 0 {vdd*bit0}
vcode1 code_source1 0 {vdd*bit1}
vcode2 code_source2 0 {vdd*bit2}
vcode3 code_source3 0 {vdd*bit3}
vcode4 code_source4 0 {vdd*bit4}
rcode0 code_source0 code0 1k
rcode1 code_source1 code1 1k
rcode2 code_source2 code2 1k
rcode3 code_source3 code3 1k
rcode4 code_source4 code4 1k

xdac iref code4 code3 code2 code1 code0 out1 out2 vdd vss bias_dac

* loads copy the stage mirrors, so each output sits at its own headroom
vsense1 out1 load1 0
xload1a load1 load1 tail1 vss npn13G2 Nx=1
xload1b load1 load1 tail1 vss npn13G2 Nx=1
xload1c load1 load1 tail1 vss npn13G2 Nx=1
xdegen1 tail1 vss vss rsil w=2u l=70u
vsense2 out2 load2 0
xload2a load2 load2 tail2 vss npn13G2 Nx=1
xload2b load2 load2 tail2 vss npn13G2 Nx=1
xdegen2 tail2 vss vss rsil w=2u l=11.03u

.control
set num_threads=1
set least = 1e9
set first = 1
foreach high4 0 1
 foreach high3 0 1
  foreach high2 0 1
   foreach high1 0 1
    foreach high0 0 1
     alterparam bit4 = $high4
     alterparam bit3 = $high3
     alterparam bit2 = $high2
     alterparam bit1 = $high1
     alterparam bit0 = $high0
     reset
     op
     let now1 = i(vsense1) * 1e6
     let now2 = i(vsense2) * 1e6
     if $first = 0
      let step1 = now1 - $last1
      let step2 = now2 - $last2
      if step1 < $least
       set least = "$&step1"
      end
      if step2 < $least
       set least = "$&step2"
      end
     else
      echo "# code 0: out1 $&now1 ua, out2 $&now2 ua, out1 at $&v(out1) v, out2 at $&v(out2) v"
     end
     set first = 0
     set last1 = "$&now1"
     set last2 = "$&now2"
    end
   end
  end
 end
end
echo "# code 31: out1 $&now1 ua, out2 $&now2 ua, out1 at $&v(out1) v, out2 at $&v(out2) v"
echo "step_min_ua = $least"
.endc
.end
