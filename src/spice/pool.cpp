// ---------------------------------------------------------------------------
// pool.cpp  forked ngspice workers and a bounded request queue
// ---------------------------------------------------------------------------
#include "spice/pool.h"

#include <poll.h>
#include <sys/resource.h>
#include <sys/socket.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cerrno>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <deque>
#include <fstream>
#include <iostream>
#include <stdexcept>
#include <thread>

namespace gadrive::spice {

namespace {

void write_all(int fd, const std::string& text) {
  size_t done = 0;
  while (done < text.size()) {
    // a worker that has died must fail the call, not end this process
    ssize_t count = ::send(fd, text.data() + done, text.size() - done, MSG_NOSIGNAL);
    if (count < 0) {
      if (errno == EINTR) continue;
      throw std::runtime_error(std::string("worker pipe write: ") + std::strerror(errno));
    }
    done += static_cast<size_t>(count);
  }
}

// one line from fd, with leftover bytes kept in buffer; false at end of file
bool read_line(int fd, std::string& buffer, std::string& line) {
  for (;;) {
    auto newline = buffer.find('\n');
    if (newline != std::string::npos) {
      line = buffer.substr(0, newline);
      buffer.erase(0, newline + 1);
      return true;
    }
    char chunk[65536];
    ssize_t count = ::read(fd, chunk, sizeof chunk);
    if (count < 0) {
      if (errno == EINTR) continue;
      throw std::runtime_error(std::string("worker pipe read: ") + std::strerror(errno));
    }
    if (count == 0) return false;
    buffer.append(chunk, static_cast<size_t>(count));
  }
}

// CPU seconds this process has used
double cpu_seconds() {
  rusage usage{};
  ::getrusage(RUSAGE_SELF, &usage);
  return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec +
         1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

// what a step of the child cost, measured around it
struct Meter {
  double cpu;
  long   iterations, transient_ops, points;

  explicit Meter(Session& session)
      : cpu(cpu_seconds()), iterations(session.iterations()),
        transient_ops(session.transient_ops()), points(session.points()) {}

  json since(Session& session) const {
    Cost cost;
    cost.count         = 1;
    cost.cpu_seconds   = cpu_seconds() - cpu;
    cost.iterations    = session.iterations() - iterations;
    cost.transient_ops = session.transient_ops() - transient_ops;
    cost.points        = session.points() - points;
    return to_json(cost);
  }
};

[[noreturn]] void child_main(int fd, const std::string& run_folder, const Settings& settings,
                             const Setup& setup, const Handler& handler) {
  std::string buffer;
  std::string line;
  int         status = 0;
  try {
    Session session(run_folder, settings);
    double load_cpu = cpu_seconds();
    setup(session);
    Cost load;
    load.count       = 1;
    load.cpu_seconds = cpu_seconds() - load_cpu;
    load.iterations  = session.iterations();
    bool first       = true;
    while (read_line(fd, buffer, line)) {
      json request = json::parse(line);
      if (request.value("op", "") == "quit") break;
      // the handler's reply travels inside an envelope with its cost
      json envelope;
      Meter meter(session);
      try {
        envelope["reply"] = handler(session, request);
        if (!envelope["reply"].is_object()) throw std::runtime_error("handler reply is not an object");
      } catch (const std::exception& error) {
        std::string message = error.what();
        if (message.find(session.deck_path()) == std::string::npos)
          message += " (deck " + session.deck_path() + ")";
        envelope = json{{"error", message}};
      }
      try {
        envelope["cost"] = meter.since(session);
      } catch (const std::exception& error) {
        envelope = json{{"error", std::string("cost of the request: ") + error.what()}};
      }
      if (first) {
        envelope["load_cost"] = to_json(load);
        envelope["deck"]      = session.deck_path();
      }
      first = false;
      write_all(fd, envelope.dump() + "\n");
    }
  } catch (const std::exception& error) {
    // setup failed: answer every request with the reason
    json reply = json{{"error", error.what()}};
    try {
      while (read_line(fd, buffer, line)) {
        if (json::parse(line).value("op", "") == "quit") break;
        write_all(fd, reply.dump() + "\n");
      }
    } catch (...) {
    }
    status = 1;
  }
  ::close(fd);
  std::_Exit(status);
}

}  // namespace

// ---------------------------------------------------------------------------
// cost
// ---------------------------------------------------------------------------
void Cost::add(const Cost& other) {
  count += other.count;
  points += other.points;
  iterations += other.iterations;
  transient_ops += other.transient_ops;
  cpu_seconds += other.cpu_seconds;
}

json to_json(const Cost& cost) {
  return json{{"count", cost.count},           {"points", cost.points},
              {"iterations", cost.iterations}, {"transient_ops", cost.transient_ops},
              {"cpu_seconds", cost.cpu_seconds}};
}

Cost cost_from_json(const json& data) {
  Cost cost;
  cost.count         = data.at("count").get<long>();
  cost.points        = data.at("points").get<long>();
  cost.iterations    = data.at("iterations").get<long>();
  cost.transient_ops = data.at("transient_ops").get<long>();
  cost.cpu_seconds   = data.at("cpu_seconds").get<double>();
  return cost;
}

// ---------------------------------------------------------------------------
// worker
// ---------------------------------------------------------------------------
Worker::Worker(std::string name, std::string run_folder, Settings settings, Setup setup,
               Handler handler)
    : name_(std::move(name)), run_folder_(std::move(run_folder)), settings_(std::move(settings)),
      setup_(std::move(setup)), handler_(std::move(handler)) {}

void Worker::start() {
  int pair[2];
  if (::socketpair(AF_UNIX, SOCK_STREAM, 0, pair) != 0)
    throw std::runtime_error("socketpair: " + std::string(std::strerror(errno)));
  // A child inherits what the parent has not yet written out: flush first,
  // or a figure printed before a worker starts is printed twice.
  std::cout.flush();
  std::cerr.flush();
  std::fflush(nullptr);
  pid_ = ::fork();
  if (pid_ < 0) throw std::runtime_error("fork: " + std::string(std::strerror(errno)));
  if (pid_ == 0) {
    // The child keeps its own end and nothing else: an inherited end of
    // another worker's socket would keep that worker from ever seeing its
    // parent close it, and a parent waiting on it would hang.
    const unsigned own = static_cast<unsigned>(pair[1]);
    if (own > 3) ::close_range(3, own - 1, 0);
    ::close_range(own + 1, ~0U, 0);
    child_main(pair[1], run_folder_, settings_, setup_, handler_);
  }
  ::close(pair[1]);
  socket_ = pair[0];
  ++starts_;
  pending_.clear();
}

void Worker::stop() {
  if (socket_ >= 0) {
    try {
      write_all(socket_, json{{"op", "quit"}}.dump() + "\n");
    } catch (...) {
    }
    ::close(socket_);
    socket_ = -1;
  }
  if (pid_ > 0) {
    int status = 0;
    ::waitpid(pid_, &status, 0);
    pid_ = -1;
  }
}

Worker::~Worker() {
  stop();
}

void Worker::send(const json& request) {
  if (pid_ < 0) start();
  last_op_ = request.value("op", "request");
  write_all(socket_, request.dump() + "\n");
}

json Worker::receive() {
  std::string line;
  if (socket_ < 0 || !read_line(socket_, pending_, line)) {
    // the process ended mid-request: reap it, so that the pool goes on
    stop();
    return json{{"error", "worker " + name_ + " ended without a reply (deck " +
                              (deck_.empty() ? run_folder_ + ", not loaded yet" : deck_) + ")"}};
  }
  json envelope = json::parse(line);
  if (envelope.contains("deck")) deck_ = envelope["deck"].get<std::string>();
  if (envelope.contains("load_cost")) costs_["load"].add(cost_from_json(envelope["load_cost"]));
  if (envelope.contains("cost")) costs_[last_op_].add(cost_from_json(envelope["cost"]));
  if (envelope.contains("error")) return json{{"error", envelope["error"]}};
  if (!envelope.contains("reply")) throw std::runtime_error("worker " + name_ + " sent no reply");
  return envelope["reply"];
}

json Worker::call(const json& request) {
  send(request);
  json reply = receive();
  if (reply.contains("error"))
    throw SpiceError("worker " + name_ + ": " + reply["error"].get<std::string>());
  return reply;
}

// ---------------------------------------------------------------------------
// pool
// ---------------------------------------------------------------------------
size_t Pool::add(std::string name, std::string run_folder, Settings settings, Setup setup,
                 Handler handler, int workers) {
  if (workers < 1) throw std::runtime_error("group " + name + " needs one worker or more");
  Group group;
  group.name = name;
  for (int k = 0; k < workers; ++k) {
    std::string suffix = k == 0 ? "" : "-" + std::to_string(k + 1);
    group.workers.push_back(std::make_unique<Worker>(name + suffix, run_folder + suffix, settings,
                                                     setup, handler));
  }
  groups_.push_back(std::move(group));
  return groups_.size() - 1;
}

std::vector<json> Pool::run(const std::vector<std::pair<size_t, json>>& requests) {
  std::vector<json> replies = run_keeping_errors(requests);
  for (const auto& reply : replies)
    if (reply.contains("error")) throw SpiceError(reply.at("error").get<std::string>());
  return replies;
}

std::vector<json> Pool::run_keeping_errors(const std::vector<std::pair<size_t, json>>& requests) {
  for (const auto& [group, request] : requests)
    if (group >= groups_.size())
      throw std::runtime_error("request for group " + std::to_string(group) + " of " +
                               std::to_string(groups_.size()));

  // every worker by (group, index); busy holds its request index or -1
  std::vector<Worker*> workers;
  std::vector<size_t>  owner_group;
  for (size_t g = 0; g < groups_.size(); ++g)
    for (auto& worker : groups_[g].workers) {
      workers.push_back(worker.get());
      owner_group.push_back(g);
    }
  std::vector<json>   replies(requests.size());
  std::vector<size_t> answered_by(requests.size(), 0);
  std::vector<int>    busy(workers.size(), -1);
  std::vector<long>   last_used(workers.size(), 0);
  std::vector<std::deque<size_t>> queued(groups_.size());
  for (size_t k = 0; k < requests.size(); ++k) queued[requests[k].first].push_back(k);
  size_t waiting   = requests.size();
  int    in_flight = 0;
  long   clock     = 0;

  auto live_count = [&] {
    int live = 0;
    for (const Worker* worker : workers) live += worker->alive() ? 1 : 0;
    return live;
  };
  auto hand_over = [&](size_t w) {
    size_t g = owner_group[w];
    size_t k = queued[g].front();
    queued[g].pop_front();
    --waiting;
    workers[w]->send(requests[k].second);
    busy[w]      = static_cast<int>(k);
    last_used[w] = ++clock;
    ++in_flight;
  };

  while (waiting > 0 || in_flight > 0) {
    // live idle workers take their own group's requests
    for (size_t w = 0; w < workers.size(); ++w)
      if (workers[w]->alive() && busy[w] < 0 && !queued[owner_group[w]].empty()) hand_over(w);

    // Then decks are loaded, the group with the most queued requests first,
    // into free places or the places of idle workers with nothing queued.
    for (;;) {
      size_t best = workers.size();
      for (size_t w = 0; w < workers.size(); ++w) {
        if (workers[w]->alive() || queued[owner_group[w]].empty()) continue;
        if (best == workers.size() ||
            queued[owner_group[w]].size() > queued[owner_group[best]].size())
          best = w;
      }
      if (best == workers.size()) break;
      if (live_count() >= jobs_) {
        size_t spare = workers.size();
        for (size_t w = 0; w < workers.size(); ++w)
          if (workers[w]->alive() && busy[w] < 0 && queued[owner_group[w]].empty() &&
              (spare == workers.size() || last_used[w] < last_used[spare]))
            spare = w;
        if (spare == workers.size()) break;
        workers[spare]->stop();
      }
      hand_over(best);
    }
    if (in_flight == 0)
      throw std::runtime_error("pool: requests wait with no worker to run them");

    // wait for any reply
    std::vector<pollfd> polls;
    std::vector<size_t> owners;
    for (size_t w = 0; w < workers.size(); ++w)
      if (busy[w] >= 0) {
        polls.push_back(pollfd{workers[w]->fd(), POLLIN, 0});
        owners.push_back(w);
      }
    if (::poll(polls.data(), polls.size(), -1) < 0 && errno != EINTR)
      throw std::runtime_error("poll: " + std::string(std::strerror(errno)));
    sample_memory();
    for (size_t p = 0; p < polls.size(); ++p) {
      if (polls[p].revents == 0) continue;
      size_t w       = owners[p];
      size_t k       = static_cast<size_t>(busy[w]);
      replies[k]     = workers[w]->receive();
      answered_by[k] = w;
      busy[w]        = -1;
      --in_flight;
    }
  }

  for (size_t k = 0; k < replies.size(); ++k) {
    if (!replies[k].contains("error")) continue;
    const Worker&     worker = *workers[answered_by[k]];
    const std::string said   = replies[k].at("error").get<std::string>();
    replies[k]["error"] = "worker " + worker.name() + " (run folder " + worker.run_folder() + "): " + said;
  }
  return replies;
}

void Pool::sample_memory() {
  long total = resident_peak_kb(::getpid());
  for (const auto& group : groups_)
    for (const auto& worker : group.workers)
      if (worker->alive()) total += resident_peak_kb(worker->pid());
  peak_resident_kb_ = std::max(peak_resident_kb_, total);
}

long Pool::total_starts() const {
  long       total  = 0;
  const json starts = starts_by_group();
  for (const auto& count : starts) total += count.get<long>();
  return total;
}

json Pool::starts_by_group() const {
  json starts = json::object();
  for (const auto& group : groups_) {
    long count = 0;
    for (const auto& worker : group.workers) count += worker->starts();
    starts[group.name] = count;
  }
  return starts;
}

long resident_peak_kb(int pid) {
  std::ifstream status("/proc/" + std::to_string(pid) + "/status");
  for (std::string line; std::getline(status, line);)
    if (line.rfind("VmHWM:", 0) == 0) return std::atol(line.c_str() + 6);
  return 0;
}

json Pool::cost_report() const {
  json rows = json::array();
  for (const auto& group : groups_)
    for (const auto& worker : group.workers)
      for (const auto& [op, cost] : worker->costs()) {
        json row = to_json(cost);
        row["worker"] = worker->name();
        row["group"]  = group.name;
        row["op"]     = op;
        rows.push_back(row);
      }
  return rows;
}

int workers_per_group(int jobs, size_t groups) {
  if (groups == 0) return 1;
  int share = (jobs + static_cast<int>(groups) - 1) / static_cast<int>(groups);
  return share < 1 ? 1 : share;
}

int default_jobs() {
  if (const char* text = std::getenv("GADRIVE_JOBS")) {
    int jobs = std::atoi(text);
    if (jobs > 0) return jobs;
  }
  unsigned cores = std::thread::hardware_concurrency();
  return cores == 0 ? 1 : static_cast<int>(cores);
}

}  // namespace gadrive::spice
