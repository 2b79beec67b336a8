# Doctored extra-deck snippet, in the form sg13g2_maximal.drc writes rules.
-> do
    Cont_SQ.ext_space(0.31.um)
end.().output("Cnt.q", "Min. Cont test space = 0.31")
-> do
    Cont_SQ.ext_width(0.44.um).ext_space(0.5.um)
end.().output("Cnt.r", "Cont test rule without a stated value")
-> do
    Cont_SQ.ext_width(0.27.um)
end.().output("Cnt.s", "Cont test rule with one code literal")
