(tx16_ffe
    (Description "Baud-spaced 3-tap FFE of the mikfibertx 16 Gb/s transmitter slice")
    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.0")
            (Description "AMI version"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True)
            (Description "AMI_Init returns the impulse response with the FFE applied"))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value True)
            (Description "AMI_GetWave applies the same FFE to the stimulus"))
        (Max_Init_Aggressors (Usage Info) (Type Integer) (Value 0)
            (Description "No crosstalk rows are expected"))
    )
    (Model_Specific
        (tap_pre (Usage In) (Type Float) (Range 0.0 -0.5 0.0)
            (Description "Pre-cursor weight, a fraction of the driver's conductance"))
        (tap_main (Usage In) (Type Float) (Range 1.0 0.0 1.0)
            (Description "Main cursor weight, 1 + tap_pre + tap_post"))
        (tap_post (Usage In) (Type Float) (Range 0.0 -0.5 0.0)
            (Description "Post-cursor weight, a fraction of the driver's conductance"))
    )
)
