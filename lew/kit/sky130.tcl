# SKY130 rule table

# Each rule is a value in um and the name of the kit rule that sets it.
# Where one drawn distance follows from two kit rules, both names are given.
namespace eval ::lew::kit::sky130 {
    variable technology sky130A
    variable grid {0.005 x.1b}

    # devices and their model names
    variable devices {
        nfet_01v8 {
            model sky130_fd_pr__nfet_01v8
            type nmos
            diffusion ndiff
            contact ndc
            width_min {0.42 difftap.2}
            length_min {0.15 poly.1a}
        }
    }

    variable rules {
        diff_space           {0.27 difftap.3}
        tap_to_diff          {0.27 difftap.3}
        diff_to_nwell        {0.34 difftap.9}
        nwell_over_ntap      {0.18 difftap.10}
        ptap_to_nwell        {0.13 difftap.11}
        poly_width           {0.15 poly.1a}
        poly_space           {0.21 poly.2}
        poly_to_diff         {0.075 poly.4}
        poly_to_tap          {0.055 poly.5}
        diff_past_gate       {0.25 poly.7}
        poly_past_diff       {0.13 poly.8}
        licon_size           {0.17 licon.1}
        licon_space          {0.17 licon.2}
        diff_over_licon      {0.04 licon.5a}
        diff_over_licon_end  {0.06 licon.5c}
        tap_over_licon       {0.12 licon.7}
        poly_over_licon      {0.05 licon.8}
        poly_over_licon_end  {0.08 licon.8a}
        licon_to_gate        {0.055 licon.11}
        polycont_to_diff     {0.19 licon.14}
        li_width             {0.17 li.1}
        li_space             {0.17 li.3}
        li_over_licon_end    {0.08 li.5}
        li_area              {0.0561 li.6}
        mcon_size            {0.17 ct.1}
        mcon_space           {0.19 ct.2}
        m1_width             {0.14 m1.1}
        m1_space             {0.14 m1.2}
        m1_over_mcon         {0.03 m1.4}
        m1_over_mcon_end     {0.06 m1.5}
        m1_area              {0.083 m1.6}
        via_size             {0.15 via.1a}
        via_space            {0.17 via.2}
        m1_over_via          {0.055 via.4a}
        m1_over_via_end      {0.085 via.5a}
        m2_width             {0.14 m2.1}
        m2_space             {0.14 m2.2}
        m2_over_via          {0.055 m2.4}
        m2_over_via_end      {0.085 m2.5}
        nwell_width          {0.84 nwell.1}
        nwell_space          {1.27 nwell.2a}
        dnwell_width         {3.0 dnwell.2}
        nwell_past_dnwell    {0.4 nwell.5a}
        nwell_inside_dnwell  {1.03 nwell.6}
        dnwell_to_nwell      {4.5 nwell.7}
        tap_to_ndiff_latchup {15.0 LU.2}
    }
}

# Magic layer names
namespace eval ::lew::kit::sky130 {
    variable layers {
        ndiff     ndiff
        ndc       ndc
        poly      poly
        polycont  pc
        li        locali
        mcon      mcon
        m1        metal1
        via1      via1
        m2        metal2
        ptap      psd
        ptap_cont psc
        ntap      nsd
        ntap_cont nsc
        nwell     nwell
        dnwell    dnwell
    }

    # contacts drawn at their cut size or at their metal size
    variable drawn {
        mcon_size 0.17
        via1_size 0.26
    }
}
