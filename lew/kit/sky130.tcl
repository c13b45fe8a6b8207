# SKY130 rule table

# Each rule is a value in um and the name of the kit rule that sets it.
# Where one drawn distance follows from two kit rules, both names are given.
namespace eval ::lew::kit::sky130 {
    variable technology sky130A
    variable grid {0.005 x.1b}

    # devices and their model names
    # The largest finger width and length are those of the model's bins in
    # sky130_fd_pr__nfet_01v8__tt.pm3.spice (wmax and lmax of 100 um); past
    # them the model has no bin to simulate the device with.
    variable devices {
        nfet_01v8 {
            model sky130_fd_pr__nfet_01v8
            type nmos
            diffusion ndiff
            contact ndc
            width_min {0.42 difftap.2}
            width_max {100.0 wmax}
            length_min {0.15 poly.1a}
            length_max {100.0 lmax}
        }
    }

    # Default the MOSFET commands to the core's finger
    # The values are those of m1 in sizing/lna_sky130.tcl, and a test holds
    # them equal.
    variable core_finger {-dev nfet_01v8 -w 2 -l 0.15}

    # Upper limits where the kit sets none
    # Each is a value and its reason. The core's area budget is 0.04 mm2
    # (architecture, Budgets), so no finger row is longer than the 200 um side
    # of that square and no array larger than the budget.
    variable limits {
        row_length {200.0 {the 200 um side of the core's area budget of 0.04 mm2}}
        dummies    {10 {the project's limit of five times the core mirror's 2 dummies at each end}}
        decap_area {40000.0 {the core's area budget of 0.04 mm2}}
        res_legs   {50 {the project's most legs, which stops a mistyped value before it draws for minutes}}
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

    # Magic types of n-channel devices and their diffusion
    # An n-tap ring fills its hole with n-well, so lew::ring refuses it around
    # a cell that holds any of these.
    variable nmos_layers {
        ntransistor scntransistor sramnfet srampassfet nntransistor nfetlvt
        mvntransistor mvnntransistor mvntransistoresd
        ndiffusion mvndiffusion ndcontact mvndcontact
    }

    # contacts drawn at their cut size or at their metal size
    variable drawn {
        mcon_size 0.17
        via1_size 0.26
    }
}

# Rules, layers and devices of lew::stack
namespace eval ::lew::kit::sky130 {
    # widest metal2 at the ordinary spacing
    dict set rules m2_wide {3.0 m2.3ab}
}

# Rules, layers and devices of lew::mirror
namespace eval ::lew::kit::sky130 {
}

# Rules, layers and devices of lew::decap
namespace eval ::lew::kit::sky130 {
    # Model terms of cap_mim_m3_1 at tt
    # The subcircuit sky130_fd_pr__cap_mim_m3_1 in the kit's
    # combined/continuous/models_capacitors.spice gives one plate of W x L um
    #   sw_cap_mim_ca * (W + dw) * (L + dw)
    # with sw_cap_mim_ca = 2.0 fF/um2 and dw = sw_cap_mim_dw = 0.15 um from
    # parameters_cap_nom.spice. The model has no perimeter term of its own; the
    # offset dw acts as one of 0.15 fF for each um of perimeter. A 30 um unit
    # holds 1.818 pF, and the least unit of 1 um holds 2.645 fF.
    # The unit side of an array is the sizing's 30 um, which is also the
    # largest plate that the kit's own device script offers (wmax, lmax); the
    # kit's rules themselves set no largest plate.
    dict set devices cap_mim_m3_1 {
        model sky130_fd_pr__cap_mim_m3_1
        type capacitor
        width_min {1.0 capm.1}
        unit_side 30.0
        area_density {0.002 sw_cap_mim_ca}
        width_offset {0.15 sw_cap_mim_dw}
    }

    # rules of the MIM plate and its contact
    # Magic draws the contact from capm to metal4 as one mimcc area, and
    # writes its cuts on a grid of via3.1 squares at via3.2 spacing, standing
    # the via3.4 border inside it.
    dict set rules capm_space     {0.84 capm.2a}
    dict set rules m3_over_capm   {0.14 capm.3}
    dict set rules capm_over_via3 {0.14 capm.4}
    dict set rules m3_over_via3   {0.06 via3.4}
    dict set rules m4_over_via3   {0.065 met4.3}
    dict set rules via3_size      {0.2 via3.1}
    dict set rules via3_space     {0.2 via3.2}

    # Magic layers of the plates and the contact
    dict set layers m3        metal3
    dict set layers capm      mimcap
    dict set layers capm_cont mimcc
    dict set layers m4        metal4
}

# Rules, layers and devices of lew::res
namespace eval ::lew::kit::sky130 {
    # Model terms of res_xhigh_po at tt
    # The figures come from the subcircuit sky130_fd_pr__res_xhigh_po in the
    # kit's combined/continuous/models_resistors.spice, with the sheet
    # resistance sw_sky130_fd_pr__res_xhigh_po_rs = 2000 ohm from
    # parameters_res_nom.spice, and sw_poly_head_res = 1 and sw_polycd = 0 at
    # tt. One leg of length L and width W, both in um, is
    #   2 * 188.2 / (W' + 1.41) + 2000 * (L - 0.0592) / W'
    # with W' = W - 0.056 - 0.0672 * max(0.69 - W, 0), the last term for the
    # current crowding of narrow bodies. L is the model's length, which Magic
    # extracts as the drawn body plus 0.16 um. The kit's device script allows
    # L down to 0.50 um, but Magic's rules hold the body itself to 0.35 um.
    dict set devices res_xhigh_po {
        model sky130_fd_pr__res_xhigh_po
        type resistor
        body xres
        head xres_cont
        widths {{0.35 0.69 1.41 2.85 5.73} sky130_fd_pr__res_xhigh_po_*}
        length_min {0.50 lmin}
        body_min {0.35 poly.1a}
        sheet {2000.0 sw_sky130_fd_pr__res_xhigh_po_rs}
        length_offset {0.0592 leff}
        width_offset {0.056 weff}
        crowding {0.0672 rbody0}
        crowding_width {0.69 rbody0}
        head_ohm_um {188.2 rhead0}
        head_width {1.41 rhead0}
        length_extracted {0.16 l=l+0.16}
        leg_space {0.21 poly.2}
        head_length {2.16 licon.1c}
    }

    # Model terms of res_high_po at tt
    # The subcircuit sky130_fd_pr__res_high_po in the kit's
    # combined/continuous/models_resistors.spice is a head of
    #   345.8312 / (W' + 0.1558)
    # for both contacted ends together, in series with a body of
    #   325 * (L + 0.247) / W'
    # with W' = W - 0.001 - 0.0672 * max(0.69 - W, 0), the sheet resistance
    # sw_sky130_fd_pr__res_high_po_rs = 325 ohm from parameters_res_nom.spice
    # and sw_poly_head_res = 1 and sw_polycd = 0 at tt. Both terms are plain
    # resistors of the model, so the heads show in a schematic's simulation.
    # lew counts each of the two heads as half the model's head. L is the
    # model's length, which Magic extracts as the drawn body plus 0.16 um, as
    # for res_xhigh_po, whose heads and contacts it shares.
    dict set devices res_high_po {
        model sky130_fd_pr__res_high_po
        type resistor
        body ppres
        head xres_cont
        widths {{0.35 0.69 1.41 2.85 5.73} sky130_fd_pr__res_high_po_*}
        length_min {0.50 lmin}
        body_min {0.35 poly.1a}
        sheet {325.0 sw_sky130_fd_pr__res_high_po_rs}
        length_offset {-0.247 leff}
        width_offset {0.001 rbody_dw}
        crowding {0.0672 weff}
        crowding_width {0.69 weff}
        head_ohm_um {172.9156 rhead_ps}
        head_width {0.1558 rhead}
        length_extracted {0.16 l=l+0.16}
        leg_space {0.21 poly.2}
        head_length {2.16 licon.1c}
    }

    # Model terms of res_generic_po at tt
    # The subcircuit sky130_fd_pr__res_generic_po in the kit's
    # combined/continuous/models_resistors.spice is one resistor of
    #   sw_rp1 * L / (W - (4 * sw_polycd - poly_dw))
    # with sw_rp1 = 48.2 ohm from parameters_res_nom.spice, sw_polycd = 0 at
    # tt and poly_dw = -0.056 um. One leg of length L and width W, both in
    # um, is therefore
    #   48.2 * L / (W - 0.056)
    # with no head or length term, so the heads' contacts show only in an
    # extraction with wire resistance. The subcircuit of the same name in
    # ngspice/sky130_fd_pr__model__r+c.model.spice gives the same figure at
    # 30 C and 0.27% less at 27 C. Magic extracts the body at its drawn
    # length (l=l). The kit's device script starts L at 1.65 um and sets no
    # largest width.
    # Each head is 1.01 um long, room for three rows of poly contacts at the
    # licon.1 size and licon.2 spacing inside the licon.8a border. Magic's
    # extraction puts a head's contacts at their centre, so a longer head
    # adds more poly before the contacts than its extra rows save; at 5 um
    # wide a head of 1.01 um extracts to 9.1 ohm and one of 2.16 um to 12.5.
    # The model leaves the heads out, so lew::res counts each one as the poly
    # from the body to the middle of the contacts plus the contacts in
    # parallel at 152 ohm a cut (8.5 ohm at 5 um), and shortens the body to
    # match, so that the drawn resistor extracts to the value. LVS compares the
    # length of a res_generic_po, so a schematic writes the drawn body, and
    # simulates the resistor without its heads.
    dict set devices res_generic_po {
        model sky130_fd_pr__res_generic_po
        type resistor
        body poly_res
        head poly
        head_contact polycont
        width_min {0.33 poly.3}
        width_max {20.0 {the project's leg limit of 20 um, so that no leg is wider than the longest leg}}
        length_min {1.65 lmin}
        body_min {0.33 poly.3}
        sheet {48.2 sw_rp1}
        width_offset {0.056 poly_dw}
        length_extracted {0.0 l=l}
        leg_space {0.48 poly.9}
        head_length {1.01 {licon.1, licon.2, licon.8a}}
        contact_ohm {152.0 {contact pc of the kit's Magic extraction rules}}
        head_rows {3 {licon.1, licon.2, licon.8a}}
        cut {0.17 licon.1}
        cut_space {0.17 licon.2}
        cut_border {0.05 licon.8}
    }

    # rules of the poly resistor
    dict set rules res_to_diff     {0.48 poly.9}

    # Magic layers of the resistor body and its contacted heads
    # Magic's GDS writer adds the p+ implant, the nitride poly cut and the
    # poly resistor marker to xpolyres, ppolyres and xpolycontact, with the
    # URPM implant on xpolyres and the RPM implant on ppolyres, and the poly
    # resistor marker to npolyres. The heads of npolyres are plain poly with
    # poly contacts.
    dict set layers xres      xpolyres
    dict set layers ppres     ppolyres
    dict set layers xres_cont xpolycontact
    dict set layers poly_res  npolyres
}

# Rules and layers of lew::block
namespace eval ::lew::kit::sky130 {
    # Magic layers of the contacts above metal2
    dict set layers via2 via2
    dict set layers via3 via3
}

# Current density of the supply path
namespace eval ::lew::kit::sky130 {
    # DC limits of the metals and vias
    # Each entry is the average limit, its unit and the layer section of the
    # kit's technology LEF of sky130_fd_sc_hd (DCCURRENTDENSITY AVERAGE) that
    # gives it. The kit states them at a junction temperature of 90 C and
    # gives none at the plan's 100 C, so the 90 C figures stand unchanged.
    # It gives none for li1 or poly, which therefore have no entry and carry
    # no supply current by rule.
    variable current_density {
        m1   {2.8   mA/um met1}
        m2   {2.8   mA/um met2}
        m3   {6.8   mA/um met3}
        m4   {6.8   mA/um met4}
        m5   {10.17 mA/um met5}
        mcon {0.36  mA    mcon}
        via1 {0.29  mA    via}
        via2 {0.48  mA    via2}
        via3 {0.48  mA    via3}
        via4 {2.49  mA    via4}
    }

    # Size for the specification's supply current
    # The value is the limit of the specification's idd row, the most current
    # that the core may draw from its supply.
    variable supply_current {5.0 mA {the idd row of the specification}}
}
