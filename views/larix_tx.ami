| IBIS-AMI parameters of the Larix transmitter, for larix_tx_x86_64.so
(larix_tx

    (Description "Larix 16 Gb/s NRZ line-side transmitter. The library applies the post-cursor FFE tap of each code and corner, fitted from transistor pulse runs, on top of the IBIS buffer, which carries the code-0 edge and swing.")

    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.1")
            (Description "IBIS-AMI version of this file"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True)
            (Description "AMI_Init filters the impulse matrix, every row"))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value True)
            (Description "AMI_GetWave applies the same filter, with its history kept across calls"))
        (Ignore_Bits (Usage Info) (Type Integer) (Value 2)
            (Description "the filter starts from a zero history, so the first two bits are not valid"))
    )

    (Model_Specific
        (ffe_code (Usage In) (Type Integer) (Range 5 0 7)
            (Description "FFE code, 0 (tap off) to 7 (6 dB de-emphasis). 5 is the code chosen for the lane."))
        (corner (Usage In) (Type String) (Format Corner "tt" "ss" "ff")
            (Description "filter fitted at the process corner that matches the IBIS corner: tt typical, ss minimum, ff maximum"))
    )
)
