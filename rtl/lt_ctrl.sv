module lt_ctrl #(
    parameter int BIAS_CYCLES  = 50,
    parameter int FORCE_CYCLES = 50
) (
    input  logic        clk_ref,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic        irq,

    input  logic        ring16,
    input  logic        guard_lo,
    input  logic        guard_hi,
    input  logic        edge_lo,
    input  logic        edge_hi,
    input  logic        slip,

    output logic        en,
    output logic        frc_en,
    output logic [1:0]  frc_sel,
    output logic        cp_en,
    output logic [3:0]  band,
    output logic [3:0]  code,
    output logic [3:0]  p,
    output logic        ext,
    output logic [1:0]  sel,
    output logic        gate,
    output logic        clr
);

    // analog inputs
    logic guard_lo_s, guard_hi_s, edge_lo_s, edge_hi_s, slip_s;

    lt_sync #(.WIDTH(5)) u_sync (
        .clk(clk_ref), .rst_n(rst_n),
        .d({guard_lo, guard_hi, edge_lo, edge_hi, slip}),
        .q({guard_lo_s, guard_hi_s, edge_lo_s, edge_hi_s, slip_s})
    );

    // registers
    logic        enable, reband_mask, mon_en, request, override_en;
    logic [4:0]  target_n;
    logic [2:0]  target_p;
    logic [3:0]  override_band;
    logic [7:0]  mon_cfg;
    logic [11:0] trim;
    logic        locked, busy;
    logic        set_cal_fail, set_no_band, set_reband, lock_lost, mon_flag;
    logic [3:0]  band_use, code_use;
    logic [4:0]  n_use;
    logic [2:0]  p_use;
    logic [3:0]  state_code;
    logic [15:0] mon_count, mon_frequency;
    logic [11:0] cal_v1, cal_mid, cal_v2;

    lt_regs u_regs (
        .clk(clk_ref), .rst_n(rst_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr), .irq(irq),
        .enable(enable), .reband_mask(reband_mask), .mon_en(mon_en),
        .target_n(target_n), .target_p(target_p), .request(request),
        .override_en(override_en), .override_band(override_band),
        .mon_cfg(mon_cfg), .trim(trim),
        .locked(locked), .busy(busy),
        .set_cal_fail(set_cal_fail), .set_no_band(set_no_band), .set_reband(set_reband),
        .set_lock_lost(lock_lost), .set_mon_flag(mon_flag),
        .band(band_use), .code(code_use), .n_use(n_use), .p_use(p_use), .state_code(state_code),
        .mon_count(mon_count), .mon_frequency(mon_frequency),
        .cal_v1(cal_v1), .cal_mid(cal_mid), .cal_v2(cal_v2)
    );

    // ring16 counter shared by the search and the lock detector
    logic        count_start, count_busy, count_done, count_dead;
    logic [10:0] count_length;
    logic [11:0] count_value;
    logic        search_count_start, lock_count_start;
    logic [10:0] search_count_length, lock_count_length;
    logic        search_active;

    assign count_start  = search_active ? search_count_start : lock_count_start;
    assign count_length = search_active ? search_count_length : lock_count_length;

    lt_count #(.WIDTH(12)) u_count (
        .clk_ref(clk_ref), .rst_n(rst_n), .ring16(ring16),
        .start(count_start), .length(count_length),
        .busy(count_busy), .done(count_done), .dead(count_dead), .count(count_value)
    );

    // gain and code arithmetic shared by the search and the retune decision
    logic        trim_start, trim_done, trim_valid, trim_below, trim_above;
    logic [3:0]  trim_code;
    logic [9:0]  trim_target;
    logic [11:0] trim_v1, trim_mid, trim_v2;
    logic        search_trim_start, dvfs_trim_start;
    logic [9:0]  dvfs_trim_target, dvfs_trim_present;
    logic        dvfs_guard_lo, dvfs_guard_hi;
    logic [11:0] try_v1, try_mid, try_v2;

    assign trim_start  = search_active ? search_trim_start : dvfs_trim_start;
    assign trim_target = search_active ? 10'(n_use) * 10'd24 : dvfs_trim_target;
    assign trim_v1     = search_active ? try_v1 : cal_v1;
    assign trim_mid    = search_active ? try_mid : cal_mid;
    assign trim_v2     = search_active ? try_v2 : cal_v2;

    lt_trim u_trim (
        .clk(clk_ref), .rst_n(rst_n), .start(trim_start), .target(trim_target),
        .anchor(!search_active), .present(dvfs_trim_present),
        .guard_lo(dvfs_guard_lo), .guard_hi(dvfs_guard_hi),
        .count_v1(trim_v1), .count_mid(trim_mid), .count_v2(trim_v2), .trim(trim),
        .done(trim_done), .valid(trim_valid),
        .below(trim_below), .above(trim_above), .code(trim_code)
    );

    // band search and calibration
    logic        search_start, search_abort, search_done, search_fail, search_no_band;
    logic [1:0]  search_phase, search_frc_sel;
    logic [3:0]  band_try;
    logic        dvfs_inband;
    logic [3:0]  dvfs_code;

    lt_search #(.FORCE_CYCLES(FORCE_CYCLES)) u_search (
        .clk(clk_ref), .rst_n(rst_n), .start(search_start), .abort(search_abort), .n(n_use),
        .override_en(override_en), .override_band(override_band),
        .count_start(search_count_start), .count_length(search_count_length),
        .count_busy(count_busy), .count_done(count_done), .count_dead(count_dead),
        .count_value(count_value),
        .trim_start(search_trim_start), .trim_done(trim_done), .trim_valid(trim_valid),
        .trim_below(trim_below), .trim_above(trim_above), .trim_code(trim_code),
        .try_v1(try_v1), .try_mid(try_mid), .try_v2(try_v2),
        .code_load(dvfs_inband), .code_new(dvfs_code),
        .active(search_active), .phase(search_phase), .frc_sel(search_frc_sel),
        .band_try(band_try), .done(search_done), .fail(search_fail), .no_band(search_no_band),
        .band(band_use), .code(code_use),
        .cal_v1(cal_v1), .cal_mid(cal_mid), .cal_v2(cal_v2)
    );

    // lock detector
    logic lock_run, lock_blank, lock_qualified, lock_timeout;

    lt_lock u_lock (
        .clk(clk_ref), .rst_n(rst_n), .run(lock_run), .blank(lock_blank), .n(n_use), .slip(slip_s),
        .count_start(lock_count_start), .count_length(lock_count_length),
        .count_busy(count_busy), .count_done(count_done), .count_dead(count_dead),
        .count_value(count_value),
        .locked(locked), .qualified(lock_qualified), .lost(lock_lost), .timeout(lock_timeout)
    );

    // target requests
    logic       dvfs_busy, dvfs_ready, dvfs_load, dvfs_commit, dvfs_clear, dvfs_crossband, dvfs_changed;
    logic       dvfs_deciding, retarget, retarget_near;
    logic       relocked, revert;
    logic [1:0] sel_use;
    logic [4:0] pending_n;

    // a new target within 1/16 of the chosen band's vmid count is left to the fresh calibration
    logic [11:0] mid_goal, mid_distance;

    assign mid_goal      = {4'd0, pending_n, 3'b000};
    assign mid_distance  = try_mid >= mid_goal ? try_mid - mid_goal : mid_goal - try_mid;
    assign retarget_near = search_phase == 2'd2 && !override_en && {mid_distance, 4'd0} <= {4'd0, try_mid};

    lt_dvfs u_dvfs (
        .clk(clk_ref), .rst_n(rst_n),
        .request(request), .request_n(target_n), .request_p(target_p),
        .load(dvfs_load), .commit(dvfs_commit), .clear(dvfs_clear), .ready(dvfs_ready),
        .guard_lo(guard_lo_s), .guard_hi(guard_hi_s),
        .trim_start(dvfs_trim_start), .trim_target(dvfs_trim_target), .trim_present(dvfs_trim_present),
        .trim_guard_lo(dvfs_guard_lo), .trim_guard_hi(dvfs_guard_hi), .trim_done(trim_done),
        .trim_valid(trim_valid), .trim_below(trim_below), .trim_above(trim_above),
        .trim_code(trim_code),
        .inband(dvfs_inband), .crossband(dvfs_crossband), .changed(dvfs_changed),
        .code_new(dvfs_code), .relocked(relocked), .revert(revert),
        .busy(dvfs_busy), .deciding(dvfs_deciding), .retarget(retarget), .pending_n(pending_n),
        .n_use(n_use), .p_use(p_use), .sel(sel_use)
    );

    // sequencer
    logic seq_en, seq_frc_en, seq_cp_en, seq_gate, seq_clr, quiet;

    lt_seq #(.BIAS_CYCLES(BIAS_CYCLES)) u_seq (
        .clk(clk_ref), .rst_n(rst_n), .enable(enable), .reband_mask(reband_mask),
        .override_en(override_en), .edge_any(edge_lo_s || edge_hi_s),
        .search_start(search_start), .search_abort(search_abort), .search_active(search_active),
        .search_phase(search_phase), .search_done(search_done), .search_fail(search_fail),
        .search_no_band(search_no_band),
        .lock_run(lock_run), .lock_blank(lock_blank), .locked(locked),
        .lock_qualified(lock_qualified), .lock_lost(lock_lost), .lock_timeout(lock_timeout),
        .pending(dvfs_busy), .retarget(retarget), .retarget_near(retarget_near),
        .deciding(dvfs_deciding), .dvfs_ready(dvfs_ready), .dvfs_load(dvfs_load),
        .dvfs_commit(dvfs_commit), .dvfs_clear(dvfs_clear),
        .dvfs_inband(dvfs_inband), .dvfs_crossband(dvfs_crossband),
        .relocked(relocked), .revert(revert),
        .en(seq_en), .frc_en(seq_frc_en), .cp_en(seq_cp_en), .gate(seq_gate), .clr(seq_clr),
        .state_code(state_code), .busy(busy), .quiet(quiet),
        .set_cal_fail(set_cal_fail), .set_no_band(set_no_band), .set_reband(set_reband)
    );

    // frequency monitor
    lt_mon u_mon (
        .clk_ref(clk_ref), .rst_n(rst_n), .ring16(ring16),
        .enable(mon_en), .quiet(quiet), .restart(dvfs_changed),
        .n(n_use), .p(p_use), .threshold(mon_cfg),
        .count(mon_count), .frequency(mon_frequency), .flag(mon_flag)
    );

    // every output to the analog core leaves from a flop on the rising edge of clk_ref
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            en      <= 1'b0;
            frc_en  <= 1'b0;
            frc_sel <= 2'b00;
            cp_en   <= 1'b0;
            band    <= 4'd0;
            code    <= 4'd1;
            p       <= 4'd4;
            ext     <= 1'b0;
            sel     <= 2'b00;
            gate    <= 1'b0;
            clr     <= 1'b1;
        end else begin
            en      <= seq_en;
            frc_en  <= seq_frc_en;
            frc_sel <= seq_frc_en ? search_frc_sel : 2'b00;
            cp_en   <= seq_cp_en;
            band    <= search_active ? band_try : band_use;
            code    <= code_use;
            ext     <= n_use >= 5'd16;
            p       <= n_use >= 5'd16 ? 4'(n_use - 5'd16) : 4'(n_use - 5'd8);
            sel     <= sel_use;
            gate    <= seq_gate;
            clr     <= seq_clr;
        end
    end

endmodule
