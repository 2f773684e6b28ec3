* ============================================================================
* div2.sp        divide-by-2 toggle rate by bisection
* ============================================================================

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* Clock in MHz, set by the search before each run
.param freq_mhz  = 100
.param period    = {1u / freq_mhz}

* Reset release, first clock edge, ramps
.param release   = 1n
.param first     = 2n
.param edge      = 20p

.csparam first_edge = {first}

* The clock is held low until 1 ns after RESET_B rises, so that the
* release meets recovery at every frequency.
vvdd vdd   0 {vdd}
vrst reset 0 pwl(0 0 {release} 0 {release + edge} {vdd})
vclk pulse 0 pulse(0 {vdd} {first} {edge} {edge} {period / 2 - edge} {period})

* ----------------------------------------------------------------------------
* Divider, clock buffer and load
* ----------------------------------------------------------------------------

xbuf  pulse clk       vdd 0 pecan_hv_buf_1
xdut  clk   reset q   vdd 0 pecan_hv_div2
xload q     qb        vdd 0 pecan_hv_inv_1

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------

.control
set num_threads = 1

* Bracket and resolution in MHz, limits as counts. Each frequency is
* rounded to 0.01 MHz, so that the six digits that echo and alterparam
* carry hold it exactly.
let low_mhz    = 100
let high_mhz   = 6400
let resolution = 1
let max_steps  = 16
let cycles     = 16

let steps   = 0
let at      = 0
let divides = 0
let ends    = 0
let good    = 1

* Both ends first, then bisection
while good = 1
    if ends = 0
        let at = low_mhz
    else
        if ends = 1
            let at = high_mhz
        else
            if high_mhz - low_mhz <= resolution
                break
            end
            if steps >= max_steps
                echo div2: no figure as $&max_steps steps leave $&low_mhz to $&high_mhz MHz open
                let good = 0
                break
            end
            let at = floor(50 * (low_mhz + high_mhz) + 0.5) / 100
            let steps = steps + 1
        end
    end

    * One run of cycles + 1 clock periods. The step is held to a hundredth
    * of the period, since at a fiftieth the found fmax fell by 2 MHz.
    let clock_period = 1e-6 / at
    let stop         = first_edge + (cycles + 1) * clock_period
    let step         = clock_period / 100
    alterparam freq_mhz = $&at
    reset
    tran $&step $&stop 0 $&step

    * Q and the buffered clock as levels at each time point
    let points = length(time)
    let half   = v(vdd)[0] / 2
    let clock  = v(clk) gt half
    let out    = v(q) gt half
    let later  = vector(points - 1) + 1
    let rises  = clock[1, points - 1] * (1 - clock[0, points - 2])
    let moves  = abs(out[1, points - 1] - out[0, points - 2])

    * Rising clock edges seen so far, less Q crossings so far
    let edges  = floor(avg(rises) * later + 0.5)
    let turns  = floor(avg(moves) * later + 0.5)
    let lead   = edges - turns

    * Q starts low, crosses once between each pair of rising edges, and
    * never on the time step of an edge, which would leave the count open.
    let divides = 1
    if out[0] > 0
        let divides = 0
    end
    if vecmin(lead) < 0
        let divides = 0
    end
    if vecmax(lead) > 1
        let divides = 0
    end
    if vecmax(rises * moves) > 0
        let divides = 0
    end
    if edges[points - 2] <> cycles + 1
        let divides = 0
    end

    if ends = 0
        if divides = 0
            echo div2: no figure as the low end $&low_mhz MHz does not divide
            let good = 0
        else
            echo div2: low end $&low_mhz MHz divides
        end
        let ends = 1
    else
        if ends = 1
            if divides = 1
                echo div2: no figure as the high end $&high_mhz MHz divides
                let good = 0
            else
                echo div2: high end $&high_mhz MHz fails
            end
            let ends = 2
        else
            if divides = 1
                echo div2: step $&steps at $&at MHz divides
                let low_mhz = at
            else
                echo div2: step $&steps at $&at MHz fails
                let high_mhz = at
            end
        end
    end
    destroy all
end

if good = 1
    echo div2: $&steps steps
    echo fmax_mhz = $&low_mhz
else
    quit 1
end
quit 0
.endc

.end
