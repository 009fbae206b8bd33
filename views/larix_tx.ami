| IBIS-AMI parameters of the Larix transmitter, for larix_tx_x86_64.so
(larix_tx

    (Description "Larix line-side transmitter, 16 Gb/s NRZ or 16 GBd PAM4 (32 Gb/s). The library applies the post-cursor FFE tap of each code and corner, fitted from transistor pulse runs, on top of the IBIS buffer, which carries the NRZ code-0 edge and swing. In PAM4, AMI_GetWave also places the four levels where the transistor driver holds them at the trim code. AMI_Init can carry only the outer span, so a statistical PAM4 eye sees the inner levels at exact thirds.")

    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.1")
            (Description "IBIS-AMI version of this file"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True)
            (Description "AMI_Init filters the impulse matrix, every row"))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value True)
            (Description "AMI_GetWave applies the same filter, with its history kept across calls"))
        (Ignore_Bits (Usage Info) (Type Integer) (Value 2)
            (Description "the filter starts from a zero history, so the first two bits or symbols are not valid"))
        (Modulation (Usage In) (Type String) (List "NRZ" "PAM4") (Default "NRZ")
            (Description "NRZ at 16 Gb/s, or PAM4 at 16 GBd with the stimulus levels -0.5, -1/6, 1/6 and 0.5 for symbols 0 to 3. It must agree with mode."))
        (PAM4_Mapping (Usage Info) (Type String) (Value "0132")
            (Description "Gray code: the bit pairs 00, 01, 11 and 10, first bit first, are symbols 0 to 3"))
        (PAM4_UpperThreshold (Usage Info) (Type Float) (Value 0.3333333)
            (Description "between symbols 2 and 3 of the stimulus, in the stimulus's own units. The receiver's own thresholds take precedence at the far end."))
        (PAM4_CenterThreshold (Usage Info) (Type Float) (Value 0.0)
            (Description "between symbols 1 and 2 of the stimulus, in the stimulus's own units"))
        (PAM4_LowerThreshold (Usage Info) (Type Float) (Value -0.3333333)
            (Description "between symbols 0 and 1 of the stimulus, in the stimulus's own units"))
    )

    (Model_Specific
        (mode (Usage In) (Type String) (List "nrz" "pam4") (Default "nrz")
            (Description "the lane's MODE register, nrz or pam4. It must agree with Modulation, or AMI_Init refuses the parameters."))
        (ffe_code (Usage In) (Type Integer) (Range 5 0 7)
            (Description "NRZ FFE code, 0 (tap off) to 7 (6 dB de-emphasis). 5 is the code chosen for the lane."))
        (pam4_ffe_code (Usage In) (Type Integer) (Range 6 0 7)
            (Description "PAM4 FFE code, 0 to 7. 6 is the code chosen for the PAM4 lane."))
        (trim_code (Usage In) (Type Integer) (Range 15 0 31)
            (Description "LSB trim code in PAM4. 15 is the reset code and the code that the level training found at tt, ss and ff."))
        (corner (Usage In) (Type String) (Format Corner "tt" "ss" "ff")
            (Description "filter and levels fitted at the process corner that matches the IBIS corner: tt typical, ss minimum, ff maximum"))
    )
)
