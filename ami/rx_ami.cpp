// ============================================================================
// rx_ami.cpp  IBIS-AMI model of the receiver slice
// ============================================================================

#include <cctype>
#include <cmath>
#include <complex>
#include <cstdio>
#include <cstdlib>
#include <cstdint>
#include <deque>
#include <random>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

using Complex = std::complex<double>;

constexpr int    PEAK_CODES      = 16;
constexpr int    BITS_PER_CYCLE  = 16;          // one clk1g cycle of data16
constexpr int    BITS_PER_UPDATE = 32;          // one clk500 word pair
constexpr long   INTEG_MAX       = (1L << 18) - 1;
constexpr int    FINE_MAX        = 1023;
constexpr long   SEED_MAX        = 2147483647;
constexpr double NOISE_LIMIT     = 0.05;        // rms share of a clk1g cycle
constexpr double PI              = 3.141592653589793;
constexpr double TWO_PI          = 6.283185307179586;

class ParameterError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// ----------------------------------------------------------------------------
// Parameter tree
// ----------------------------------------------------------------------------
// AMI_parameters_in holds (name value ...) leaves and (name (child ...) ...)
// branches under one root.

struct Node {
    std::string              name;
    std::vector<std::string> values;
    std::vector<Node>        children;
};

class Reader {
public:
    explicit Reader(const char *text) : text_(text ? text : "") {}

    Node root()
    {
        skip();
        Node node = list();
        skip();
        if (position_ != text_.size())
            throw ParameterError("text after the parameter tree at character " +
                                 std::to_string(position_));
        return node;
    }

private:
    void skip()
    {
        while (position_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
    }

    std::string atom()
    {
        if (text_[position_] == '"') {
            std::size_t end = text_.find('"', position_ + 1);
            if (end == std::string::npos)
                throw ParameterError("unterminated string in the parameter tree");
            std::string value = text_.substr(position_ + 1, end - position_ - 1);
            position_ = end + 1;
            return value;
        }
        std::size_t start = position_;
        while (position_ < text_.size() && text_[position_] != '(' && text_[position_] != ')' &&
               !std::isspace(static_cast<unsigned char>(text_[position_])))
            ++position_;
        return text_.substr(start, position_ - start);
    }

    Node list()
    {
        if (position_ >= text_.size() || text_[position_] != '(')
            throw ParameterError("the parameter tree does not start with '('");
        ++position_;
        skip();
        Node node;
        node.name = atom();
        if (node.name.empty())
            throw ParameterError("a parameter without a name at character " + std::to_string(position_));
        for (;;) {
            skip();
            if (position_ >= text_.size())
                throw ParameterError("parameter " + node.name + " is not closed");
            if (text_[position_] == ')') {
                ++position_;
                return node;
            }
            if (text_[position_] == '(')
                node.children.push_back(list());
            else
                node.values.push_back(atom());
        }
    }

    std::string text_;
    std::size_t position_ = 0;
};

std::string joined(const std::string &path, const std::string &name)
{
    return path.empty() ? name : path + "." + name;
}

const Node *find(const Node &node, const std::string &name)
{
    for (const Node &child : node.children)
        if (child.name == name)
            return &child;
    return nullptr;
}

const Node &branch(const Node &node, const std::string &path, const std::string &name)
{
    const Node *child = find(node, name);
    if (!child)
        throw ParameterError("parameter " + joined(path, name) + " is missing");
    return *child;
}

double number(const Node &node, const std::string &path, const std::string &name)
{
    const Node &leaf = branch(node, path, name);
    if (leaf.values.size() != 1 || !leaf.children.empty())
        throw ParameterError("parameter " + joined(path, name) + " must hold one number");
    const std::string &text = leaf.values[0];
    char *end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        throw ParameterError("parameter " + joined(path, name) + " is not a number: '" + text + "'");
    return value;
}

long integer(const Node &node, const std::string &path, const std::string &name, long low, long high)
{
    double value = number(node, path, name);
    if (value != std::floor(value) || value < low || value > high)
        throw ParameterError("parameter " + joined(path, name) + " must be an integer from " +
                             std::to_string(low) + " to " + std::to_string(high) + ", not " +
                             branch(node, path, name).values[0]);
    return static_cast<long>(value);
}

double positive(const Node &node, const std::string &path, const std::string &name)
{
    double value = number(node, path, name);
    if (!(value > 0))
        throw ParameterError("parameter " + joined(path, name) + " must be positive");
    return value;
}

// ----------------------------------------------------------------------------
// CTLE
// ----------------------------------------------------------------------------
// One peaking code is a rational transfer in zeros and poles given in Hz
// (complex frequency s / 2 pi, conjugate pairs written out):
//   H(s) = gain prod(1 - s / 2 pi z) / prod(1 - s / 2 pi p)
// It runs as a sum of first-order modes, H(s) = D + sum r / (s - p), each
// discretised exactly for an input that is linear between samples:
//   x[k] = E x[k-1] + (g0 - g1) u[k-1] + g1 u[k],  E = exp(p T)
//   g0 = (E - 1) / p,  g1 = (E - 1) / (p^2 T) - 1 / p
//   y[k] = D u[k] + sum r x[k]

std::vector<Complex> roots(const Node &code, const std::string &path, const std::string &kind)
{
    std::vector<Complex> found;
    for (int index = 1; find(code, kind + "_" + std::to_string(index) + "_re"); ++index) {
        std::string name = kind + "_" + std::to_string(index);
        found.emplace_back(number(code, path, name + "_re"), number(code, path, name + "_im"));
    }
    if (find(code, kind + "_" + std::to_string(found.size() + 1) + "_im"))
        throw ParameterError("parameter " + joined(path, kind + "_" + std::to_string(found.size() + 1) + "_re") +
                             " is missing");

    // conjugate pairs
    for (const Complex &root : found) {
        if (root.imag() == 0)
            continue;
        bool paired = false;
        for (const Complex &other : found)
            paired = paired || std::abs(other - std::conj(root)) <= 1e-9 * std::abs(root);
        if (!paired)
            throw ParameterError("the " + kind + "s of " + path + " are not in conjugate pairs");
    }
    for (const Complex &root : found)
        if (std::abs(root) == 0)
            throw ParameterError("a " + kind + " of " + path + " lies at 0 Hz");
    return found;
}

class Ctle {
public:
    Ctle() = default;

    Ctle(const Node &code, const std::string &path, double interval)
    {
        gain_ = number(code, path, "gain");
        std::vector<Complex> zeros = roots(code, path, "zero");
        std::vector<Complex> poles = roots(code, path, "pole");
        if (poles.empty())
            throw ParameterError(path + " has no pole");
        if (zeros.size() > poles.size())
            throw ParameterError(path + " has more zeros than poles");
        for (const Complex &pole : poles)
            if (!(pole.real() < 0))
                throw ParameterError("pole " + std::to_string(pole.real()) + (pole.imag() < 0 ? "" : "+") +
                                     std::to_string(pole.imag()) + "j Hz of " + path + " is not stable");
        for (std::size_t i = 0; i < poles.size(); ++i)
            for (std::size_t j = 0; j < i; ++j)
                if (std::abs(poles[i] - poles[j]) <= 1e-9 * std::abs(poles[i]))
                    throw ParameterError(path + " has a repeated pole");
        zero_count_ = zeros.size();
        pole_count_ = poles.size();

        // residues at each pole: r = -p gain prod(1 - p / z) / prod'(1 - p / q)
        for (Complex &zero : zeros)
            zero *= TWO_PI;
        for (Complex &pole : poles)
            pole *= TWO_PI;
        direct_ = 0;
        if (zeros.size() == poles.size()) {
            Complex ratio = gain_;
            for (std::size_t i = 0; i < poles.size(); ++i)
                ratio *= poles[i] / zeros[i];
            direct_ = ratio.real();
        }
        for (std::size_t i = 0; i < poles.size(); ++i) {
            Complex residue = -poles[i] * gain_;
            for (const Complex &zero : zeros)
                residue *= 1.0 - poles[i] / zero;
            for (std::size_t j = 0; j < poles.size(); ++j)
                if (j != i)
                    residue /= 1.0 - poles[i] / poles[j];

            Complex decay = std::exp(poles[i] * interval);
            Complex g0 = (decay - 1.0) / poles[i];
            Complex g1 = (decay - 1.0) / (poles[i] * poles[i] * interval) - 1.0 / poles[i];
            residue_.push_back(residue);
            decay_.push_back(decay);
            before_.push_back(g0 - g1);
            now_.push_back(g1);
        }
        reset();
    }

    void reset()
    {
        state_.assign(residue_.size(), Complex(0));
        previous_ = 0;
    }

    double step(double input)
    {
        Complex sum = 0;
        for (std::size_t i = 0; i < state_.size(); ++i) {
            state_[i] = decay_[i] * state_[i] + before_[i] * previous_ + now_[i] * input;
            sum += residue_[i] * state_[i];
        }
        previous_ = input;
        return direct_ * input + sum.real();
    }

    void run(double *samples, long count)
    {
        for (long k = 0; k < count; ++k)
            samples[k] = step(samples[k]);
    }

    double gain() const { return gain_; }
    std::size_t zero_count() const { return zero_count_; }
    std::size_t pole_count() const { return pole_count_; }

private:
    double               gain_ = 1, direct_ = 0, previous_ = 0;
    std::size_t          zero_count_ = 0, pole_count_ = 0;
    std::vector<Complex> residue_, decay_, before_, now_, state_;
};

// ----------------------------------------------------------------------------
// Ring noise
// ----------------------------------------------------------------------------
// Each clk1g cycle, whose noiseless duration P is four ring periods at the
// ring's present rate, takes a white walk w[k] of sigma walk_kappa sqrt(P)
// and the DAC's fractional frequency deviation y[k], a
// first-order low-pass of corner f_c started from its stationary spread:
//   y[k] = a y[k-1] + sqrt(1 - a^2) sigma_y d[k],  a = exp(-2 pi f_c P)
//   sigma_y^2 = S_y pi f_c / 2,  S_y = 2 dac_kappa^2
// The cycle then lasts P / (1 + y[k]) + w[k], spread evenly over its
// sixteen ticks. The white walk holds the ring's own noise and the DAC's
// floor, white frequency noise past the reference's corner:
//   walk_kappa^2 = ring_kappa^2 + dac_floor_kappa^2
// Over times long against 1 / (2 pi f_c) the edge-time variance grows as
// (walk_kappa^2 + dac_kappa^2) tau. Holding y over a cycle
// makes the DAC's share pi f_c P (1 + a) / (1 - a) dac_kappa^2, 2.7 % above
// dac_kappa^2 at 90 MHz and 1 ns.

struct NoiseSettings {
    double        ring_kappa = 0, dac_kappa = 0, dac_corner = 0, dac_floor_kappa = 0;
    std::uint64_t seed = 0;

    double walk_kappa() const { return std::hypot(ring_kappa, dac_floor_kappa); }
};

class RingNoise {
public:
    RingNoise() = default;

    explicit RingNoise(const NoiseSettings &settings)
        : settings_(settings), random_(settings.seed),
          walk_kappa_(settings.walk_kappa()), on_(walk_kappa_ > 0 || settings.dac_kappa > 0)
    {
        double density = 2 * settings.dac_kappa * settings.dac_kappa;
        sigma_y_ = std::sqrt(density * PI * settings.dac_corner / 2);
    }

    // duration of one tick of the present cycle, from its noiseless length
    double tick(double period) const { return on_ ? period * stretch_ + walk_ : period; }

    void next_cycle(double duration)
    {
        if (!on_)
            return;
        double dac, ring;
        normal_pair(dac, ring);
        double a = std::exp(-TWO_PI * settings_.dac_corner * duration);
        deviation_ = started_ ? a * deviation_ + std::sqrt(1 - a * a) * sigma_y_ * dac : sigma_y_ * dac;
        started_ = true;
        stretch_ = 1 / (1 + deviation_);
        walk_ = walk_kappa_ * std::sqrt(duration) * ring / BITS_PER_CYCLE;
    }

private:
    // Box-Muller on 53-bit uniforms from (0, 1] rather than
    // std::normal_distribution, whose draws differ between standard libraries.
    void normal_pair(double &first, double &second)
    {
        double u1 = (static_cast<double>(random_() >> 11) + 1) * 0x1.0p-53;
        double u2 = (static_cast<double>(random_() >> 11) + 1) * 0x1.0p-53;
        double radius = std::sqrt(-2 * std::log(u1));
        first = radius * std::cos(TWO_PI * u2);
        second = radius * std::sin(TWO_PI * u2);
    }

    NoiseSettings   settings_;
    std::mt19937_64 random_;
    double          walk_kappa_ = 0;
    bool            on_ = false, started_ = false;
    double          sigma_y_ = 0, deviation_ = 0, stretch_ = 1, walk_ = 0;
};

// ----------------------------------------------------------------------------
// Clock recovery
// ----------------------------------------------------------------------------
// Quarter-rate ring phases seen as one bit-rate clock. Tick k has its ring
// edge c(k), a data sample at c(k) + delay and an edge sample half a tick
// later. The ring runs at
//   f = (1 / unit) (1 + step (fine - fine_start))
// and follows a code change with its supply lag tau. Votes of each 32-bit
// word pair reach the filter loop_delay clk1g cycles after the pair's last
// bit, and the filter follows cdr_filter clock for clock. The ring noise
// stretches each tick of a clk1g cycle alike.

struct LoopSettings {
    double unit = 0, delay = 0, step = 0, tau = 0, fine_start = 0, clock_start = 0;
    long   kick_acquire = 0, kick_track = 0, gain_acquire = 0, gain_track = 0;
    long   loop_delay = 0, acquire_updates = 0;
};

class Loop {
public:
    Loop() = default;

    Loop(const LoopSettings &settings, const NoiseSettings &noise, double interval, double bit_time)
        : settings_(settings), noise_(noise), interval_(interval), bit_time_(bit_time)
    {
        integ_    = std::lround(settings.fine_start * 256);
        fine_     = static_cast<int>(integ_ >> 8);
        rate_     = 1 / settings.unit;
        period_   = 1 / rate_;
        edge_     = settings.clock_start * settings.unit;
        noise_.next_cycle(BITS_PER_CYCLE * period_);
    }

    // One block of slicer input. Each data sample gives its clock time, the
    // instant less half a UI, and -1 follows the last; a tick before time zero
    // is not reported.
    void run(const double *wave, long count, double *clock_times, long capacity)
    {
        long written = 0;
        for (long n = 0; n < count; ++n) {
            double now = static_cast<double>(samples_) * interval_;
            while (next_instant() <= now) {
                double instant = next_instant();
                double fraction = 1 - (now - instant) / interval_;
                fraction = fraction < 0 ? 0 : fraction;
                double value = last_ + (wave[n] - last_) * fraction;
                double tick = instant - bit_time_ / 2;
                if (!edge_pending_ && tick >= 0) {
                    if (written < capacity - 1)
                        clock_times[written++] = tick;
                    else
                        ++dropped_;
                }
                take(value > 0);
            }
            last_ = wave[n];
            ++samples_;
        }
        clock_times[written] = -1;
    }

    int fine() const { return fine_; }
    bool tracking() const { return updates_ >= settings_.acquire_updates; }
    long dropped() const { return dropped_; }

private:
    double next_instant() const
    {
        return edge_ + settings_.delay + (edge_pending_ ? noise_.tick(period_) / 2 : 0);
    }

    // data sample, then edge sample, then the next ring edge
    void take(int bit)
    {
        if (!edge_pending_) {
            if (have_previous_ && previous_data_ != bit) {
                if (previous_edge_ == bit)
                    ++late_;
                else
                    ++early_;
            }
            previous_data_ = bit;
            have_previous_ = true;
            edge_pending_ = true;
            return;
        }
        previous_edge_ = bit;
        edge_pending_ = false;

        ++tick_;
        edge_ += noise_.tick(period_);
        if (tick_ % BITS_PER_UPDATE == 0) {
            votes_.push_back(late_ > early_ ? 1 : early_ > late_ ? -1 : 0);
            late_ = early_ = 0;
        }
        if (tick_ % BITS_PER_CYCLE == 0)
            clock_edge(tick_ / BITS_PER_CYCLE);

        double target = (1 + settings_.step * (fine_ - settings_.fine_start)) / settings_.unit;
        rate_ = settings_.tau > 0 ? target + (rate_ - target) * std::exp(-period_ / settings_.tau) : target;
        period_ = 1 / rate_;
        if (tick_ % BITS_PER_CYCLE == 0)
            noise_.next_cycle(BITS_PER_CYCLE * period_);
    }

    // cdr_filter at clk1g edge m; pair j's vote is taken at edge 2 j + 2 + loop_delay
    void clock_edge(long m)
    {
        long since = m - settings_.loop_delay - 2;
        bool update = since >= -2 && since % 2 == 0;
        int vote = 0;
        if (update && since >= 0 && !votes_.empty()) {
            vote = votes_.front();
            votes_.pop_front();
        }
        bool track = tracking();
        long gain = track ? settings_.gain_track : settings_.gain_acquire;
        long size = track ? settings_.kick_track : settings_.kick_acquire;

        long integ_next = integ_;
        long kick_next = track ? 0 : kick_;
        if (update) {
            if (vote > 0) {
                integ_next = integ_ > INTEG_MAX - gain ? INTEG_MAX : integ_ + gain;
                kick_next = (track && !turn_) ? 0 : size;
            } else if (vote < 0) {
                integ_next = integ_ < gain ? 0 : integ_ - gain;
                kick_next = (track && !turn_) ? 0 : -size;
            } else {
                kick_next = 0;
            }
        }

        // first-order sigma-delta on the fraction
        long sum = residue_ + (integ_ & 255);
        long carry = sum >> 8;
        long fine = (integ_ >> 8) + kick_next + carry;

        if (update) {
            turn_ = !turn_;
            ++updates_;
        }
        integ_ = integ_next;
        kick_ = kick_next;
        residue_ = sum & 255;
        fine_ = static_cast<int>(fine < 0 ? 0 : fine > FINE_MAX ? FINE_MAX : fine);
    }

    LoopSettings settings_;
    RingNoise    noise_;
    double       interval_ = 0, bit_time_ = 0;

    // ring
    double rate_ = 0, period_ = 0, edge_ = 0;
    long   tick_ = 0, samples_ = 0, dropped_ = 0;
    double last_ = 0;

    // slicers and votes
    bool             edge_pending_ = false, have_previous_ = false;
    int              previous_data_ = 0, previous_edge_ = 0, late_ = 0, early_ = 0;
    std::deque<int>  votes_;

    // filter
    long integ_ = 0, kick_ = 0, residue_ = 0, updates_ = 0;
    int  fine_ = 0;
    bool turn_ = true;
};

// ----------------------------------------------------------------------------
// Model state
// ----------------------------------------------------------------------------

struct Model {
    bool        ready = false;
    double      interval = 0, bit_time = 0;
    Ctle        ctle;
    Loop        loop;
    std::string root = "rx", message, parameters_out;
};

std::string shown(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string counted(long count, const std::string &noun)
{
    return std::to_string(count) + " " + noun + (count == 1 ? "" : "s");
}

LoopSettings loop_settings(const Node &root)
{
    LoopSettings loop;
    loop.unit            = positive(root, "", "unit_interval");
    loop.delay           = number(root, "", "sampling_delay");
    loop.step            = positive(root, "", "dac_step");
    loop.tau             = number(root, "", "ring_tau");
    loop.loop_delay      = integer(root, "", "loop_delay", 0, 64);
    loop.kick_acquire    = integer(root, "", "kick_acquire", 0, 31);
    loop.kick_track      = integer(root, "", "kick_track", 0, 31);
    loop.gain_acquire    = integer(root, "", "gain_acquire", 0, INTEG_MAX);
    loop.gain_track      = integer(root, "", "gain_track", 0, INTEG_MAX);
    loop.acquire_updates = integer(root, "", "acquire_updates", 0, 1L << 30);
    loop.fine_start      = number(root, "", "fine_start");
    loop.clock_start     = number(root, "", "clock_start");
    if (loop.tau < 0)
        throw ParameterError("parameter ring_tau must not be negative");
    if (!(loop.fine_start >= 0 && loop.fine_start * 256 <= INTEG_MAX))
        throw ParameterError("parameter fine_start must lie from 0 to 1023.996");
    if (loop.step * FINE_MAX >= 0.5)
        throw ParameterError("parameter dac_step is too large for 1024 fine codes");
    if (!(loop.clock_start >= 0 && loop.clock_start <= 1))
        throw ParameterError("parameter clock_start must lie from 0 to 1 UI");
    return loop;
}

// A parameter file without the ring noise's four parameters runs noiseless,
// and AMI_Init's message says so. A file with some of them must hold all.
// dac_floor_kappa may be left out, as files written before the DAC's floor
// was measured have none; alone it needs the four.
const char *const NOISE_NAMES[] = {"ring_kappa", "dac_kappa", "dac_corner", "noise_seed"};
const char *const FLOOR_NAME    = "dac_floor_kappa";

bool has_noise(const Node &root)
{
    int found = find(root, FLOOR_NAME) ? 1 : 0;
    for (const char *name : NOISE_NAMES)
        found += find(root, name) ? 1 : 0;
    if (found == 0)
        return false;
    for (const char *name : NOISE_NAMES)
        branch(root, "", name);
    return true;
}

double not_negative(const Node &node, const std::string &name)
{
    double value = number(node, "", name);
    if (value < 0)
        throw ParameterError("parameter " + name + " must not be negative, not " +
                             branch(node, "", name).values[0]);
    return value;
}

NoiseSettings noise_settings(const Node &root, double unit)
{
    NoiseSettings noise;
    if (!has_noise(root))
        return noise;
    noise.ring_kappa = not_negative(root, "ring_kappa");
    noise.dac_kappa  = not_negative(root, "dac_kappa");
    noise.dac_corner = not_negative(root, "dac_corner");
    noise.dac_floor_kappa = find(root, FLOOR_NAME) ? not_negative(root, FLOOR_NAME) : 0;
    noise.seed       = static_cast<std::uint64_t>(integer(root, "", "noise_seed", 0, SEED_MAX));
    if (noise.dac_kappa > 0 && !(noise.dac_corner > 0))
        throw ParameterError("parameter dac_corner must be positive where dac_kappa is not zero");

    // Each cycle's stretch must stay far from zero, or a tick could run backwards.
    double cycle = BITS_PER_CYCLE * unit;
    double walk = noise.walk_kappa() / std::sqrt(cycle);
    double deviation = noise.dac_kappa * std::sqrt(PI * noise.dac_corner);
    if (!(walk <= NOISE_LIMIT && deviation <= NOISE_LIMIT))
        throw ParameterError("ring noise of " + shown(walk) + " and DAC noise of " + shown(deviation) +
                             " rms of a clk1g cycle exceed the model's " + shown(NOISE_LIMIT));
    return noise;
}

std::string noise_text(const NoiseSettings &noise)
{
    if (!(noise.walk_kappa() > 0 || noise.dac_kappa > 0))
        return "noiseless ring";
    return "ring noise of " + shown(noise.ring_kappa) + " sqrt(s), DAC noise of " + shown(noise.dac_kappa) +
           " sqrt(s) below " + shown(noise.dac_corner) + " Hz and a DAC floor of " +
           shown(noise.dac_floor_kappa) + " sqrt(s), seed " + std::to_string(noise.seed);
}

}  // namespace

// ----------------------------------------------------------------------------
// AMI entry points
// ----------------------------------------------------------------------------

#define AMI_EXPORT __attribute__((visibility("default")))

extern "C" {

AMI_EXPORT long AMI_Init(double *impulse_matrix, long row_size, long aggressors,
                         double sample_interval, double bit_time, char *AMI_parameters_in,
                         char **AMI_parameters_out, void **AMI_memory_handle, char **msg)
{
    // The model keeps its message even on failure, so it is handed out and
    // freed by AMI_Close like any other state.
    Model *model = new Model;
    if (AMI_memory_handle)
        *AMI_memory_handle = model;
    long status = 0;
    try {
        if (!impulse_matrix || row_size <= 0 || aggressors < 0)
            throw ParameterError("no impulse response was given");
        if (!(sample_interval > 0) || !(bit_time > 0))
            throw ParameterError("sample interval and bit time must be positive");

        Node root = Reader(AMI_parameters_in).root();
        model->root = root.name;
        long peak = integer(root, "", "ctle_peak", 0, PEAK_CODES - 1);
        const Node &ctle = branch(root, "", "ctle");
        std::vector<Ctle> codes;
        for (int code = 0; code < PEAK_CODES; ++code) {
            std::string name = "code_" + std::to_string(code);
            codes.emplace_back(branch(ctle, "ctle", name), "ctle." + name, sample_interval);
        }
        LoopSettings settings = loop_settings(root);
        NoiseSettings noise = noise_settings(root, settings.unit);

        // equalised impulse response of the channel and every aggressor
        model->ctle = codes[peak];
        for (long row = 0; row <= aggressors; ++row) {
            model->ctle.reset();
            model->ctle.run(impulse_matrix + row * row_size, row_size);
        }
        model->ctle.reset();
        model->loop = Loop(settings, noise, sample_interval, bit_time);
        model->interval = sample_interval;
        model->bit_time = bit_time;
        model->ready = true;
        model->message = "rx_ami: CTLE code " + std::to_string(peak) + " with " +
                         counted(model->ctle.zero_count(), "zero") + " and " +
                         counted(model->ctle.pole_count(), "pole") + ", DC gain " +
                         shown(model->ctle.gain()) + "; clock recovery from fine code " +
                         shown(settings.fine_start) + " after " +
                         counted(settings.acquire_updates, "acquisition update") + "; " + noise_text(noise);
        status = 1;
    } catch (const std::exception &error) {
        model->message = std::string("rx_ami: ") + error.what();
    }
    model->parameters_out = "(" + model->root + ")";
    if (AMI_parameters_out)
        *AMI_parameters_out = &model->parameters_out[0];
    if (msg)
        *msg = &model->message[0];
    return status;
}

// clock_times needs room for wave_size / (samples per UI) + 2 entries. A ring
// running fast can make more ticks than that; they are left out and counted
// in dropped_ticks, which holds the sum over the calls so far.
AMI_EXPORT long AMI_GetWave(double *wave, long wave_size, double *clock_times,
                            char **AMI_parameters_out, void *AMI_memory)
{
    Model *model = static_cast<Model *>(AMI_memory);
    if (!model || !model->ready || !wave || !clock_times || wave_size < 0)
        return 0;
    model->ctle.run(wave, wave_size);
    long capacity = static_cast<long>(static_cast<double>(wave_size) * model->interval / model->bit_time) + 2;
    model->loop.run(wave, wave_size, clock_times, capacity);

    model->parameters_out = "(" + model->root + " (fine " + std::to_string(model->loop.fine()) + ") (tracking " +
                            (model->loop.tracking() ? "True" : "False") + ") (dropped_ticks " +
                            std::to_string(model->loop.dropped()) + "))";
    if (AMI_parameters_out)
        *AMI_parameters_out = &model->parameters_out[0];
    return 1;
}

AMI_EXPORT long AMI_Close(void *AMI_memory)
{
    delete static_cast<Model *>(AMI_memory);
    return 1;
}

}  // extern "C"
