* CALEF linear wire network: ${what}
* the source steps from ${v_from} V to ${v_to} V at t = 0: uic skips the operating point, so every
* ladder node starts at ${v_from} V. ${sections}.
vsrc ${src} 0 ${v_to}
${source}
${ladder}
${load}
.ic ${ics}
.measure tran t50 when v(${far})=${v_half} ${edge}=1
.control
echo "@@begin 0"
tran ${step} ${stop} 0 ${step} uic
echo "@@end 0"
quit
.endc
.end
